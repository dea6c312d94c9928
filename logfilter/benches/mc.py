"""DC-gain spread over mismatch

    python3 logfilter/benches/mc.py [SAMPLES]        (default 200, at least 200)

Runs the ac bench at tt 27 C over SAMPLES mismatch samples through `signoff sim` (signoff's
fixed seeds, so samples 1 to 40 are the sign-off's own) and prints the DC gain's mean, sigma,
least and greatest value, and the count of samples outside the mask.
"""
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
OUT = os.path.join("build", "mc")
MASK_MAX_DB = 0.5
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class McError(Exception):
    pass


def read_figures(path):
    """The `name = value` lines of one bench log."""
    if not os.path.isfile(path):
        raise McError(f"{path} is missing")
    figures = {}
    with open(path) as f:
        for line in f:
            m = FIGURE.match(line.strip())
            if m:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise McError(f"{path}: {m.group(1)} is no number ({m.group(2)})") from None
    return figures


def summary(gains, mask_devs):
    """Mean, sigma (n - 1), least, greatest DC gain and the count outside the mask."""
    if len(gains) < 2 or len(gains) != len(mask_devs):
        raise McError(f"{len(gains)} gains and {len(mask_devs)} mask figures: need two or more of each, equal in number")
    values = [float(g) for g in gains] + [float(d) for d in mask_devs]
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise McError("a sample's figure is not finite")
    n = len(gains)
    mean = sum(gains) / n
    sigma = math.sqrt(sum((g - mean) ** 2 for g in gains) / (n - 1))
    outside = sum(1 for d in mask_devs if d > MASK_MAX_DB)
    return {"n": n, "mean": mean, "sigma": sigma, "least": min(gains), "greatest": max(gains), "outside": outside}


def collect(spec_dir, samples):
    gains, devs = [], []
    for k in range(1, samples + 1):
        log = os.path.join(spec_dir, "ac", f"tt_temp_27.0_sample_{k}", "command.log")
        fig = read_figures(log)
        if "dc_gain_db" not in fig or "mask_dev_db" not in fig:
            raise McError(f"sample {k} printed no dc_gain_db or mask_dev_db ({log})")
        gains.append(fig["dc_gain_db"])
        devs.append(fig["mask_dev_db"])
    return gains, devs


def main(argv):
    samples = int(argv[0]) if argv else 200
    if samples < 200:
        raise SystemExit("mc: at least 200 samples")
    cores = str(os.cpu_count() or 2)
    print(f"mc: ac bench at tt 27 C, {samples} samples on {cores} cores", flush=True)
    cmd = ["signoff", "sim", "signoff/logfilter.toml", "ac", "--schematic", "--corner", "tt",
           "--at", "temp=27", "--samples", str(samples), "--out", OUT, "-j", cores]
    # signoff sim exits 1 when a row is missed; every sample's own log is read below
    subprocess.run(cmd, cwd=ROOT, stdout=subprocess.DEVNULL)
    try:
        s = summary(*collect(os.path.join(ROOT, OUT, "spec"), samples))
    except McError as exc:
        raise SystemExit(f"mc: {exc}")
    print(f"dc_gain_mean_db = {s['mean']:.4f}")
    print(f"dc_gain_sigma_db = {s['sigma']:.4f}")
    print(f"dc_gain_min_db = {s['least']:.4f}")
    print(f"dc_gain_max_db = {s['greatest']:.4f}")
    print(f"outside_mask = {s['outside']} of {s['n']}")


if __name__ == "__main__":
    main(sys.argv[1:])
