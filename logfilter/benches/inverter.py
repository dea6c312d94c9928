"""Sign inverter bench

    python3 logfilter/benches/inverter.py

Run by signoff as the bench `inverter` once per corner and temperature. The sign inverter is
driven as in the core, by an 8-unit injector whose base sits on a 16-unit level shift, with
its bias lines from tune_bias, at tuning currents over the datasheet range.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import run  # noqa: E402
import spice  # noqa: E402

Q = 1.602176634e-19
RATIO = run.DESIGN["inverter"]["ratio"]
LEAD_S = run.DESIGN["lead"]["inverter_delay_ps"] * 1e-12
UNITS = run.DESIGN["devices"]["units"]
IREF_RATIO = run.DESIGN["tuning"]["iref_ratio"]
CURRENTS = np.geomspace(run.RANGE[0], run.RANGE[1], 8) * run.I_T
EDGES = (25e6, 50e6, 100e6)
LOW_F = 1e6
CAP_SCALE = {"ss": 1.1, "ff": 0.9}      # cap_cmim 1.35 to 1.65 fF/um2 about 1.5


def ratio_error(ratios, design):
    """Largest deviation of any ratio from the design value, in percent."""
    r = np.asarray(ratios, dtype=float)
    if r.size == 0 or not np.all(np.isfinite(r)) or not design > 0:
        raise spice.SimError("no ratio, or a ratio that is not a number")
    return float(np.max(np.abs(r / design - 1)) * 100)


def lag_deg(h):
    """Phase lag of a ratio that should be real and positive, in degrees (a lead is negative)."""
    h = complex(h)
    if not (math.isfinite(h.real) and math.isfinite(h.imag)) or h.real <= 0:
        raise spice.SimError(f"the ratio {h:.4g} is not near the positive real axis")
    return -math.degrees(math.atan2(h.imag, h.real))


def residual_deg(lags, freqs, delay):
    """Largest lag left at the edge once the phase lead of a delay (s) is taken off."""
    if len(lags) != len(freqs) or not lags:
        raise spice.SimError("lags and edges do not pair up")
    return max(abs(lag - 360 * f * delay) for lag, f in zip(lags, freqs))


def noise_ratio(s_out, current, ratio):
    """Output noise over the injector's shot noise mirrored by the ratio, as amplitudes."""
    if not s_out > 0 or not current > 0:
        raise spice.SimError("no output noise or no current to compare it with")
    return math.sqrt(s_out / (ratio ** 2 * 2 * Q * current))


class InverterBench:
    def __init__(self):
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise SystemExit(f"inverter.py: {key} is not set (signoff sets it)")
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dir = os.environ["SIGNOFF_DIR"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.5"))
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        n_ut = run.N_NPN * run.K_Q * (self.temp + 273.15)
        self.vstate = run.VREF + n_ut * math.log(IREF_RATIO)
        self.steps = 0

    def deck(self, title, itune, drive, control):
        lines = [f"inverter {title}", f".include {self.header}", f".include {self.netlist}",
                 f"VDD vdd 0 {self.vdd}", f"VREF vref 0 {run.VREF}", f"IT 0 itune dc {itune * run.INPUT_RATIO:.6e}",
                 "Xbias vdd 0 itune vref vbp vbn vcp vcn vcl vlead tune_bias",
                 f"VST est 0 {self.vstate:.6f}", f"VOUT out 0 {self.vstate:.6f}",
                 "Xinv in out vdd 0 vcp vcn neg_mirror"]
        lines += drive
        lines += [".control", "set num_threads=1", "set filetype=ascii", control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def injector(self, itune):
        # level shift fed with I_t, injector at half its units, collector current through VC
        drive = [f"IS 0 s dc {itune:.6e} ac 1", "VC in cin 0"]
        drive += [f"XQS{k} s s est 0 npn13G2 Nx=1" for k in range(UNITS)]
        drive += [f"XQI{k} cin s est 0 npn13G2 Nx=1" for k in range(UNITS // 2)]
        return drive

    def ratios(self, itune):
        self.steps += 1
        name = f"ratio{self.steps}"
        control = "\n".join(["op", f"write {name}_op.raw i(vout) i(vc)",
                             f"ac lin 1 {LOW_F:g} {LOW_F:g}", f"write {name}_lo.raw i(vout) i(vc)",
                             "ac dec 20 1e7 2e8", f"write {name}_ac.raw i(vout) i(vc)"])
        spice.run(self.deck(f"ratio at itune = {itune * 1e6:.2f} uA", itune, self.injector(itune), control),
                  name, self.dir)
        op = spice.read_raw(os.path.join(self.dir, f"{name}_op.raw"))
        lo = spice.read_raw(os.path.join(self.dir, f"{name}_lo.raw"))
        ac = spice.read_raw(os.path.join(self.dir, f"{name}_ac.raw"))
        dc = float(-np.real(op["i(vout)"])[0] / np.real(op["i(vc)"])[0])
        small = complex(-lo["i(vout)"][0] / lo["i(vc)"][0])
        h = -ac["i(vout)"] / ac["i(vc)"]
        return dc, abs(small), np.real(ac["frequency"]), h

    def noise(self, itune):
        # an ideal, noiseless collector current: what is left at the output is the inverter's
        x = itune * (UNITS // 2) / UNITS
        self.steps += 1
        drive = [f"IX in 0 dc {x:.6e} ac 1", "HOUT nout 0 VOUT 1"]
        control = "\n".join(["noise v(nout) IX lin 1 10e6 10e6", "setplot noise1", "write noise.raw onoise_spectrum"])
        spice.run(self.deck("noise", itune, drive, control), "noise", self.dir)
        raw = spice.read_raw(os.path.join(self.dir, "noise.raw"))
        s_inverter = float(np.real(raw["onoise_spectrum"])[0]) ** 2
        s_shot = RATIO ** 2 * 2 * Q * x
        return noise_ratio(s_inverter + s_shot, x, RATIO)


def edge_current(corner, temp, edge):
    """The tuning current that puts the ideal filter's edge at `edge` (Hz): the design point
    scaled by the edge, the corner's MIM capacitance and the absolute temperature."""
    return run.I_T * edge / 50e6 * CAP_SCALE.get(corner, 1.0) * (temp + 273.15) / (27 + 273.15)


def phase_at(freqs, h, f):
    """The ratio's lag at f, interpolated in log frequency."""
    lags = [lag_deg(x) for x in h]
    return float(np.interp(math.log10(f), np.log10(freqs), lags))


def main():
    b = InverterBench()
    try:
        dcs, smalls = [], []
        for itune in CURRENTS:
            dc, small, _, _ = b.ratios(itune)
            dcs.append(dc)
            smalls.append(small)
            print(f"inverter: itune {itune * 1e6:.1f} uA, ratio {dc:.4f} (dc), {small:.4f} (1 MHz)", flush=True)
        lags = []
        for f in EDGES:
            itune = edge_current(b.corner, b.temp, f)
            _, _, freqs, h = b.ratios(itune)
            lags.append(phase_at(freqs, h, f))
            print(f"inverter: edge {f / 1e6:g} MHz at itune {itune * 1e6:.1f} uA, lag {lags[-1]:.2f} deg", flush=True)
        noise = b.noise(edge_current(b.corner, b.temp, 50e6))
    except (spice.SimError, KeyError) as exc:
        print(f"inverter.py: {exc}", file=sys.stderr)
        sys.exit(1)
    print(f"ratio_dc_err_pct = {ratio_error(dcs, RATIO):.4g}")
    print(f"ratio_ac_err_pct = {ratio_error(smalls, RATIO):.4g}")
    print(f"ratio_dc_min = {min(dcs):.5g}")
    print(f"ratio_dc_max = {max(dcs):.5g}")
    print(f"ratio_ac_min = {min(smalls):.5g}")
    print(f"ratio_ac_max = {max(smalls):.5g}")
    for f, lag in zip(EDGES, lags):
        print(f"lag_{f / 1e6:g}_deg = {lag:.4g}")
    print(f"lag_residual_deg = {residual_deg(lags, EDGES, LEAD_S):.4g}")
    print(f"noise_ratio = {noise:.4g}")
    print(f"sim_steps = {b.steps}")


if __name__ == "__main__":
    main()
