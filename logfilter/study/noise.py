"""Filter noise and DR, predicted and checked

    python3 logfilter/study/noise.py predict   bench noisepred: every corner and temperature
    python3 logfilter/study/noise.py tran      bench noisetran: tt 27 C
    python3 logfilter/study/noise.py table DIR the table of a `signoff sim` folder of noisepred

The method and its figures are in noise.md.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "logfilter", "benches"))
import mc  # noqa: E402
import run  # noqa: E402
import spice  # noqa: E402
import vcescan  # noqa: E402

Q = 1.602176634e-19
K_B = 1.380649e-23
EDGE = 50e6
F_LO = 1e3
AGREE_DB = 1.5                      # the transient and the prediction, 1 to 100 MHz, no signal
TRAN_BAND = (1e6, 100e6)
WINDOW = 1e-6                       # 1 MHz bins
WINDOWS = 16


class StudyError(Exception):
    pass


def band(edge):
    """The band the prediction integrates: from 1 kHz to twice the edge (the DR row's)."""
    return F_LO, 2 * edge


def integrate(f, amp, f_lo, f_hi):
    """rms of a one-sided noise spectrum given as amplitude (unit / sqrt Hz) at rising
    frequencies f, from f_lo to f_hi (trapezoid in power; the ends interpolated in log f)."""
    f, amp = np.asarray(f, dtype=float), np.asarray(amp, dtype=float)
    if len(f) < 2 or len(f) != len(amp) or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(amp)):
        raise StudyError("the noise spectrum is empty, uneven, not rising or not finite")
    if not (f[0] <= f_lo * (1 + 1e-9) and f[-1] >= f_hi * (1 - 1e-9) and f_lo < f_hi):
        raise StudyError(f"the spectrum ({f[0]:g} to {f[-1]:g} Hz) does not cover {f_lo:g} to {f_hi:g} Hz")
    p = amp ** 2
    lf = np.log(f)
    grid = np.concatenate(([f_lo], f[(f > f_lo) & (f < f_hi)], [f_hi]))
    pg = np.interp(np.log(grid), lf, p)
    return float(math.sqrt(np.trapezoid(pg, grid)))


def spectrum(raw):
    """(f, amplitude) of the output noise spectrum in a noise1 plot; a missing or garbled one
    fails."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise StudyError("the noise run wrote no frequency or no onoise_spectrum")
    f, amp = np.real(raw["frequency"]), np.abs(raw["onoise_spectrum"])
    if len(f) < 2 or len(f) != len(amp):
        raise StudyError("the noise spectrum is empty or garbled")
    return f, amp


def dr_db(iref, noise_rms):
    if not (iref > 0 and noise_rms > 0):
        raise StudyError(f"I_ref {iref!r} and the noise {noise_rms!r} must be positive")
    return 20 * math.log10(iref / (2 * math.sqrt(2)) / noise_rms)


def worst(results):
    """The least DR of {point: dr_db}: (point, value); the same whatever the order."""
    if not results:
        raise StudyError("no result to take the worst of")
    return min(sorted(results.items()), key=lambda kv: kv[1])


# the output trim's cells (xt) are mirrors of the tuning current like bias_src and bias_snk
GROUP_OF = (("xq", "npn13G2"), ("xk", "bias mirrors"), ("xb", "bias mirrors"), ("xt", "bias mirrors"),
            ("xn", "sign inverters"))
# a device's own total in ngspice's noise2 plot: v(onoise_total_K.PATH.NAME), NAME the kit
# subcircuit's element: the npn13G2 (qnpn13g2, with its resistors rt and rsub), a MOS
# (nsg13_lv_nmos, nsg13_lv_pmos) or an rppd body (nr1)
DEVICE = re.compile(r"^v\(onoise_total_[nqr]\.(xdut\.[\w.]+)\.(qnpn13g2|rt|rsub|nsg13_lv_[pn]mos|nr1)\)$")
KIND = {"qnpn13g2": "npn", "rt": "npn", "rsub": "npn", "nsg13_lv_nmos": "mos", "nsg13_lv_pmos": "mos", "nr1": "res"}


def group(path):
    """Device group of an instance path under the filter (xdut.xcore.xb4.xm1, xdut.xt.xa6, ...)."""
    parts = path.split(".")
    if len(parts) > 1 and parts[1] == "xtune":
        return "tune_bias"
    if len(parts) > 1 and parts[1] == "xcore":
        inst = parts[2] if len(parts) > 2 else ""
    else:
        inst = parts[1] if len(parts) > 1 else ""
    for prefix, name in GROUP_OF:
        if inst.startswith(prefix):
            return name
    return "other"


def split(totals, whole):
    """Noise power shares (fractions of whole**2) by group, from per-device totals {path:
    (kind, rms)} with kind 'npn', 'res' or 'mos': the npn13G2 share is their sum, the rppd
    resistors' theirs, the MOS share the rest, divided in proportion to the MOS groups'
    reported power."""
    if not whole > 0:
        raise StudyError("the whole noise must be positive")
    npn = sum(r * r for k, r in totals.values() if k == "npn")
    res = sum(r * r for k, r in totals.values() if k == "res")
    if npn == 0:
        raise StudyError("no npn13G2 noise among the device totals")
    if npn + res > whole * whole * 1.001:
        raise StudyError("the npn13G2 and resistor noise alone exceed the whole")
    mos = {}
    for path, (k, r) in totals.items():
        if k == "mos":
            g = group(path)
            mos[g] = mos.get(g, 0.0) + r * r
    share = {"npn13G2": npn / whole ** 2, "rppd": res / whole ** 2}
    rest = max(0.0, 1.0 - share["npn13G2"] - share["rppd"])
    reported = sum(mos.values())
    for g, p in mos.items():
        share[g] = rest * p / reported if reported else 0.0
    return share


def device_totals(raw):
    """{device: (kind, rms)} from a noise2 plot written with `write FILE all`; an npn13G2's
    element and its resistors are one device."""
    out = {}
    for key, val in raw.items():
        m = DEVICE.match(key)
        if not m:
            continue
        path, name = m.groups()
        kind = KIND[name]
        r = float(abs(np.asarray(val).ravel()[0]))
        if path in out:
            r = math.hypot(out[path][1], r)
        out[path] = (kind, r)
    return out


def transfer_harmonics(x, y, amp, order=9):
    """Amplitudes of the fundamental and harmonics 2 to order of y(x) driven by amp sin(theta),
    from the DC transfer curve sampled at x (interpolated)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 3 or np.any(np.diff(x) <= 0) or not (x[0] <= -amp and x[-1] >= amp):
        raise StudyError("the DC transfer curve does not span the amplitude")
    th = np.linspace(0, 2 * np.pi, 1024, endpoint=False)
    yy = np.interp(amp * np.sin(th), x, y)
    c = np.fft.rfft(yy) / len(th) * 2
    return float(abs(c[1])), [float(abs(c[k])) for k in range(2, order + 1)]


def sndr_db(fund, harms, noise_rms):
    den = noise_rms ** 2 + sum(h * h for h in harms) / 2
    return 10 * math.log10((fund * fund / 2) / den)


# --- the benches ---------------------------------------------------------------------------

def noise_deck(b, it, f_hi):
    body = "\n".join(b.held(it) + run.NOISE_PROBE)
    control = "\n".join([f"noise v(nout) IIN dec 20 {F_LO:g} {f_hi:g} 1", "setplot noise1",
                         "write noisepred_spec.raw onoise_spectrum", "setplot noise2",
                         "write noisepred_tot.raw all"])
    return b.deck("noise prediction", body, control, klu=False)


def predict(b):
    b.trim()
    it, _, _, e, _ = b.tune(EDGE)
    iref = b.iref(it)
    f_lo, f_hi = band(EDGE)
    spice.run(noise_deck(b, it, f_hi), "noisepred", b.dir)
    b.steps += 1
    spec = spice.read_raw(os.path.join(b.dir, "noisepred_spec.raw"))
    tot = spice.read_raw(os.path.join(b.dir, "noisepred_tot.raw"))
    n = integrate(*spectrum(spec), f_lo, f_hi)
    if "v(onoise_total)" not in tot:
        raise StudyError("the noise run wrote no onoise_total")
    whole = float(abs(tot["v(onoise_total)"][0]))
    share = split(device_totals(tot), whole)
    print(f"dr_pred_db = {dr_db(iref, n):.6g}")
    print(f"inoise_pred_na = {n * 1e9:.6g}")
    print(f"inoise_ngspice_na = {whole * 1e9:.6g}")
    print(f"iref_ua = {iref * 1e6:.6g}")
    for g, key in (("npn13G2", "npn"), ("bias mirrors", "bias"), ("sign inverters", "inverters"),
                   ("tune_bias", "tune"), ("rppd", "rppd"), ("other", "other")):
        print(f"share_{key}_pct = {100 * share.get(g, 0.0):.4g}")
    # SNDR against amplitude: the DC transfer about the input bias
    fs = iref / 2
    body = "\n".join(b.held(it) + ["IIN 0 iin dc 0"])
    control = "\n".join([f"dc IIN {-1.2 * fs:.6e} {1.2 * fs:.6e} {fs / 200:.6e}", "write noisepred_dc.raw i(vm)"])
    spice.run(b.deck("DC transfer", body, control), "noisepred_dc", b.dir)
    b.steps += 1
    dc = spice.read_raw(os.path.join(b.dir, "noisepred_dc.raw"))
    sweep = [k for k in dc if "sweep" in k]
    x = np.real(dc[sweep[0]]) if sweep else None
    if x is None or "i(vm)" not in dc:
        raise StudyError("the DC transfer run wrote no sweep or no output current")
    y = np.real(dc["i(vm)"])
    best = None
    for frac in (0.01, 0.03, 0.1, 0.3, 0.5, 0.7, 1.0):
        fund, harms = transfer_harmonics(x, y, frac * fs)
        s = sndr_db(fund, harms, n)
        print(f"sndr_{int(round(frac * 100)):03d}_db = {s:.6g}")
        best = s if best is None or s > best else best
    print(f"sndr_peak_db = {best:.6g}")


# --- the transient with explicit noise sources (tt 27 C) ------------------------------------

def noise_sources(devices, op, temp_c, ts):
    """Noise current sources for the deck: one trrandom source across each npn13G2 junction
    and each MOS channel, with the white one-sided PSD of the operating point (A^2/Hz): 2 q Ic
    collector to emitter, 2 q Ib base to emitter, and the MOS model's own channel thermal
    noise sid (PSP's operating-point output) drain to source. A value held for ts has a
    one-sided PSD of 2 sigma^2 ts at low frequency, so sigma = sqrt(S / (2 ts)).
    devices: [(path, nets, subcircuit)]; op: {name: value} of the @ parameters."""
    lines, count = [], {"npn": 0, "mos": 0}
    for k, (path, nets, ref) in enumerate(devices):
        if ref == "npn13g2":
            c, bnet, e = nets[0], nets[1], nets[2]
            ic, ib = op[f"@q.{path}.qnpn13g2[ic]"], op[f"@q.{path}.qnpn13g2[ib]"]
            for tag, a, z, cur in (("c", c, e, ic), ("b", bnet, e, ib)):
                sigma = math.sqrt(2 * Q * abs(cur) / (2 * ts))
                lines.append(f"INS{tag}{k} {a} {z} dc 0 trrandom(2 {ts:.6g} 0 {sigma:.6g} 0)")
            count["npn"] += 1
        elif ref in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, s_ = nets[0], nets[2]
            sid = op[f"@n.{path}.n{ref}[sid]"]
            sigma = math.sqrt(abs(sid) / (2 * ts))
            lines.append(f"INSm{k} {d} {s_} dc 0 trrandom(2 {ts:.6g} 0 {sigma:.6g} 0)")
            count["mos"] += 1
    return lines, count


def op_names(devices):
    names = []
    for path, nets, ref in devices:
        if ref == "npn13g2":
            names += [f"@q.{path}.qnpn13g2[ic]", f"@q.{path}.qnpn13g2[ib]"]
        elif ref in ("sg13_lv_nmos", "sg13_lv_pmos"):
            names.append(f"@n.{path}.n{ref}[sid]")
    return names


def welch_rms(t, y, start, f_lo, f_hi, ts, exclude=()):
    """rms of y over the bins of [f_lo, f_hi] of a Welch spectrum (Hann windows of WINDOW,
    half overlap, WINDOWS of them) from time start on, resampled at ts; bins within one bin
    of a frequency in exclude are left out and their share of the band filled in from the
    rest. Returns (rms, windows used)."""
    from scipy.signal import welch
    n = int(round(WINDOW / ts))
    span = (WINDOWS + 1) * n // 2
    tu = start + ts * np.arange(span)
    if tu[-1] > t[-1] + ts / 2:
        raise StudyError(f"the transient ends at {t[-1]:g} s, before the {WINDOWS} windows do ({tu[-1]:g} s)")
    yu = np.interp(tu, t, y)
    f, p = welch(yu, fs=1 / ts, window="hann", nperseg=n, noverlap=n // 2, detrend="constant")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    keep = sel.copy()
    df = f[1] - f[0]
    for x in exclude:
        keep &= np.abs(f - x) > 1.5 * df
    if not keep.any():
        raise StudyError("no bin left in the band")
    power = p[keep].sum() * df * sel.sum() / keep.sum()
    return float(math.sqrt(power)), (len(yu) - n) // (n // 2) + 1


def tran(b):
    if b.corner != "tt" or b.temp != 27.0:
        raise StudyError(f"the transient comparison runs at tt 27 C only, not {b.corner} {b.temp:g} C")
    it, _, _, e, _ = b.tune(EDGE)
    iref = b.iref(it)
    with open(b.netlist) as fh:
        devices = vcescan.kit_devices(fh.read(), run.TOP)
    names = op_names(devices)
    base = b.held(it)
    # the operating point's parameters
    control = "\n".join(["op"] + [f"let p{k} = {n}" for k, n in enumerate(names)] +
                         [f"write noisetran_op.raw {' '.join(f'p{k}' for k in range(len(names)))}"])
    spice.run(b.deck("noise sources' operating point", "\n".join(base + ["IIN 0 iin dc 0"]), control), "noisetran_op", b.dir)
    b.steps += 1
    raw = spice.read_raw(os.path.join(b.dir, "noisetran_op.raw"))
    op = {n: float(np.real(raw[f"p{k}"])[0]) for k, n in enumerate(names)}
    ts = 1 / (32 * EDGE)
    src, count = noise_sources(devices, op, b.temp, ts)
    settle = 0.5e-6
    t_end = settle + (WINDOWS + 1) * WINDOW / 2 + ts
    rms = {}
    fs_amp, f0 = iref / 2, 10e6
    harmonics = [k * f0 for k in range(1, 10)]
    for case, sig in (("quiet", "IIN 0 iin dc 0"), ("full", f"IIN 0 iin dc 0 sin(0 {fs_amp:.6e} {f0:g})")):
        control = "\n".join(["save i(vm)", f"tran {ts:.6g} {t_end:.6g} 0 {ts:.6g}", f"write noisetran_{case}.raw i(vm)"])
        spice.run(b.deck(f"transient noise, {case}", "\n".join(base + [sig] + src), control), f"noisetran_{case}", b.dir, timeout=3600)
        b.steps += 1
        tr = spice.read_raw(os.path.join(b.dir, f"noisetran_{case}.raw"))
        t, y = np.real(tr["time"]), np.real(tr["i(vm)"])
        rms[case], used = welch_rms(t, y, settle, *TRAN_BAND, ts, exclude=harmonics)
        if case == "quiet":
            rms["quiet_all"], _ = welch_rms(t, y, settle, *TRAN_BAND, ts)
    # the prediction over the same band, same operating point
    spice.run(noise_deck(b, it, TRAN_BAND[1]), "noisepred", b.dir)
    b.steps += 1
    spec = spice.read_raw(os.path.join(b.dir, "noisepred_spec.raw"))
    pred = integrate(*spectrum(spec), *TRAN_BAND)
    diff = 20 * math.log10(rms["quiet_all"] / pred)
    print(f"noise_tran_na = {rms['quiet_all'] * 1e9:.6g}")
    print(f"noise_pred_band_na = {pred * 1e9:.6g}")
    print(f"tran_minus_pred_db = {diff:.6g}")
    print(f"agree = {int(abs(diff) <= AGREE_DB)}")
    print(f"noise_rise_db = {20 * math.log10(rms['full'] / rms['quiet']):.6g}")
    print(f"windows = {used}")
    print(f"sources_npn = {count['npn']}")
    print(f"sources_mos = {count['mos']}")
    print(f"iref_ua = {iref * 1e6:.6g}")


# --- the table of a run -----------------------------------------------------------------

def figures(path):
    """{name: value} printed in a run's command.log; a missing or garbled log fails."""
    try:
        return mc.read_figures(path)
    except mc.McError as exc:
        raise StudyError(str(exc)) from None


def table(sim_dir, noise_dir=None):
    """A markdown table of the prediction at every corner and temperature of a `signoff sim`
    folder of noisepred (SIM/spec/noisepred/CORNER_temp_T/command.log), beside the noise
    bench's dr_db from a sign-off folder (build/signoff/logfilter/spec/noise) where it has the
    same point, and the worst predicted DR."""
    d = os.path.join(sim_dir, "spec", "noisepred")
    if not os.path.isdir(d):
        raise SystemExit(f"noise.py table: {d} is missing")
    noise_dir = noise_dir or os.path.join(ROOT, "build", "signoff", "logfilter", "spec", "noise")
    rows, drs = [], {}
    for run_name in sorted(os.listdir(d)):
        m = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", run_name)
        if not m:
            continue
        fig = figures(os.path.join(d, run_name, "command.log"))
        if "dr_pred_db" not in fig:
            raise SystemExit(f"noise.py table: {run_name} printed no dr_pred_db (its run failed)")
        point = f"{m.group(1)} {float(m.group(2)):g} C"
        drs[point] = fig["dr_pred_db"]
        dr_bench = None
        for other in (os.listdir(noise_dir) if os.path.isdir(noise_dir) else []):
            o = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", other)
            if o and o.group(1) == m.group(1) and float(o.group(2)) == float(m.group(2)):
                log = os.path.join(noise_dir, other, "command.log")
                dr_bench = figures(log).get("dr_db") if os.path.isfile(log) else None
        rows.append("| {} | {:.2f} | {:.1f} | {} | {:.0f} / {:.0f} / {:.0f} / {:.0f} | {:.2f} |".format(
            point, fig["dr_pred_db"], fig["inoise_pred_na"], f"{dr_bench:.2f}" if dr_bench is not None else "no run",
            fig["share_npn_pct"], fig["share_bias_pct"], fig["share_inverters_pct"],
            fig["share_tune_pct"] + fig["share_rppd_pct"], fig["sndr_peak_db"]))
    if not rows:
        raise SystemExit(f"noise.py table: no run in {d}")
    print("| corner | DR predicted (dB) | noise (nA rms) | noise bench dr_db | share of the noise power: npn13G2 / bias mirrors / sign inverters / tune_bias and rppd (%) | peak SNDR (dB) |")
    print("|---|---|---|---|---|---|")
    print("\n".join(rows))
    point, value = worst(drs)
    print(f"\nworst predicted DR: {value:.2f} dB at {point}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("predict", "tran", "table"):
        raise SystemExit(__doc__)
    if argv[0] == "table":
        if len(argv) != 2:
            raise SystemExit(__doc__)
        return table(argv[1])
    b = run.Bench("noise" + argv[0])
    try:
        predict(b) if argv[0] == "predict" else tran(b)
    except (spice.SimError, vcescan.ScanError, StudyError) as exc:
        print(f"noise.py {argv[0]}: {exc}", file=sys.stderr)
        sys.exit(1)
    b.done()


if __name__ == "__main__":
    main()
