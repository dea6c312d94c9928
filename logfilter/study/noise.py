"""Noise and dynamic range of the filter, predicted from .noise, and checked against a transient

    python3 logfilter/study/noise.py predict   bench noisepred: every corner and temperature
    python3 logfilter/study/noise.py tran      bench noisetran: tt 27 C
    python3 logfilter/study/noise.py table DIR the table of a `signoff sim` folder of noisepred

Both benches run under signoff (`make noise-study`) on the netlist it hands them, with the
edge tuned to 50 MHz as in the noise bench (logfilter/benches/run.py).

predict: .noise of the output current from 1 kHz to twice the edge; the prediction integrates
its spectrum, and DR is the full scale, I_ref / (2 sqrt 2) rms, over that noise. The noise is
split by device group from ngspice's per-device totals: the npn13G2 units' totals are their
own (each the root sum of its sources), the MOS devices' totals are not (summed they come to
more than the whole), so the MOS share is what the npn13G2 share leaves, divided among the
bias mirrors (bias_src, bias_snk), the sign inverters (neg_mirror) and tune_bias in the
proportion of their reported totals. The SNDR against input amplitude comes from DC and AC
runs only: the noise as above and the harmonics of a sine through the DC transfer curve (a DC
sweep of the input about its bias), which holds where the filter's distortion is static.

tran: the same netlist with a noise current source across each npn13G2 junction (2 q Ic from
collector to emitter, 2 q Ib from base to emitter) and across each MOS channel (4 k T 2/3 gm),
from the operating point, drawn by ngspice's trrandom (fixed seed, a new value every
1 / (32 edge), white to beyond four times the edge), and no signal. The output spectrum is
averaged over 16 Hann windows of 1 us with half overlap and integrated from 1 to 100 MHz; the
same band of the .noise prediction must agree within 1.5 dB. A second transient adds a
full-scale 10 MHz sine, and its noise (the spectrum away from the tone and its harmonics)
over the first gives the noise rise of class-A modulation.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "logfilter", "benches"))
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


def dr_db(iref, noise_rms):
    if not (iref > 0 and noise_rms > 0):
        raise StudyError(f"I_ref {iref!r} and the noise {noise_rms!r} must be positive")
    return 20 * math.log10(iref / (2 * math.sqrt(2)) / noise_rms)


def worst(results):
    """The least DR of {point: dr_db}: (point, value); the same whatever the order."""
    if not results:
        raise StudyError("no result to take the worst of")
    return min(sorted(results.items()), key=lambda kv: kv[1])


GROUP_OF = (("xq", "npn13G2"), ("xk", "bias mirrors"), ("xb", "bias mirrors"),
            ("xn", "sign inverters"))
DEVICE = re.compile(r"^v\(onoise_total_(?:n\.)?(xdut\.[\w.]+?)\.(qnpn13g2|nsg13_lv_[pn]mos|rt|rsub)\)$")


def group(path):
    """Device group of an instance path under the filter (xdut.xcore.xb4.xm1, ...)."""
    parts = path.split(".")
    if len(parts) > 1 and parts[1] == "xtune":
        return "tune_bias"
    inst = parts[2] if len(parts) > 2 else ""
    for prefix, name in GROUP_OF:
        if inst.startswith(prefix):
            return name
    return "other"


def split(totals, whole):
    """Noise power shares (fractions of whole**2) by group, from per-device totals {path:
    (kind, rms)} with kind 'npn' or 'mos': the npn13G2 share is their sum, the MOS share is the
    rest, divided in proportion to the MOS groups' reported power."""
    if not whole > 0:
        raise StudyError("the whole noise must be positive")
    npn = sum(r * r for k, r in totals.values() if k == "npn")
    if npn == 0:
        raise StudyError("no npn13G2 noise among the device totals")
    if npn > whole * whole * 1.001:
        raise StudyError("the npn13G2 noise alone exceeds the whole")
    mos = {}
    for path, (k, r) in totals.items():
        if k == "mos":
            g = group(path)
            mos[g] = mos.get(g, 0.0) + r * r
    share = {"npn13G2": npn / whole ** 2}
    rest = max(0.0, 1.0 - share["npn13G2"])
    reported = sum(mos.values())
    for g, p in mos.items():
        share[g] = rest * p / reported if reported else 0.0
    return share


def device_totals(raw):
    """{path: (kind, rms)} from a noise2 plot written with `write FILE all`."""
    out = {}
    for key, val in raw.items():
        m = DEVICE.match(key)
        if not m:
            continue
        path, dev = m.groups()
        kind = "npn" if dev in ("qnpn13g2", "rt", "rsub") else "mos"
        r = float(abs(np.asarray(val).ravel()[0]))
        if dev in ("rt", "rsub"):
            path = path.rsplit(".", 0)[0]
        prev = out.get(path + ("" if kind == "mos" else ":" + dev))
        out[path + ("" if kind == "mos" else ":" + dev)] = (kind, r if prev is None else math.hypot(prev[1], r))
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

def noise_deck(b, it, f_hi, extra=""):
    body = "\n".join([f"VREF vref 0 {run.VREF}", f"IT 0 itune dc {it:.6e}", f"VOUT vo 0 {b.vdd}",
                      "VM vo iout 0", "IIN 0 iin dc 0 ac 1",
                      "* noiseless transresistance: the output current as a voltage, 1 V per A",
                      "HOUT nout 0 VM 1", extra])
    control = "\n".join([f"noise v(nout) IIN dec 20 {F_LO:g} {f_hi:g} 1", "setplot noise1",
                         "write noisepred_spec.raw onoise_spectrum", "setplot noise2",
                         "write noisepred_tot.raw all"])
    return b.deck("noise prediction", body, control)


def predict(b):
    it, _, _, e, _ = b.tune(EDGE)
    iref = b.iref(it)
    f_lo, f_hi = band(EDGE)
    spice.run(noise_deck(b, it, f_hi), "noisepred", b.dir)
    b.steps += 1
    spec = spice.read_raw(os.path.join(b.dir, "noisepred_spec.raw"))
    tot = spice.read_raw(os.path.join(b.dir, "noisepred_tot.raw"))
    n = integrate(np.real(spec["frequency"]), np.abs(spec["onoise_spectrum"]), f_lo, f_hi)
    whole = float(abs(tot["v(onoise_total)"][0]))
    share = split(device_totals(tot), whole)
    print(f"dr_pred_db = {dr_db(iref, n):.6g}")
    print(f"inoise_pred_na = {n * 1e9:.6g}")
    print(f"inoise_ngspice_na = {whole * 1e9:.6g}")
    print(f"iref_ua = {iref * 1e6:.6g}")
    for g, key in (("npn13G2", "npn"), ("bias mirrors", "bias"), ("sign inverters", "inverters"),
                   ("tune_bias", "tune"), ("other", "other")):
        print(f"share_{key}_pct = {100 * share.get(g, 0.0):.4g}")
    # SNDR against amplitude: the DC transfer about the input bias
    fs = iref / 2
    body = "\n".join([f"VREF vref 0 {run.VREF}", f"IT 0 itune dc {it:.6e}", f"VOUT vo 0 {b.vdd}",
                      "VM vo iout 0", "IIN 0 iin dc 0"])
    control = "\n".join([f"dc IIN {-1.2 * fs:.6e} {1.2 * fs:.6e} {fs / 200:.6e}", "write noisepred_dc.raw i(vm)"])
    spice.run(b.deck("DC transfer", body, control), "noisepred_dc", b.dir)
    b.steps += 1
    dc = spice.read_raw(os.path.join(b.dir, "noisepred_dc.raw"))
    sweep = [k for k in dc if k.startswith("i(iin") or k == "v-sweep" or k.startswith("i-sweep")]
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
