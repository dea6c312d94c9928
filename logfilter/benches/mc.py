"""The trimmed filter over mismatch

    python3 logfilter/benches/mc.py [SAMPLES]        (default 200, at least 200)

Runs the ac bench at tt 27 C over SAMPLES mismatch samples through `signoff sim` (signoff's
fixed seeds, so samples 1 to 40 are the sign-off's own). Each run trims its sample, so the
report gives the untrimmed gain's spread, the codes the trim chose, the samples it could not
trim, and the mask after the trim.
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
UNTRIMMABLE = "the trim cannot bring"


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


def summary(gains, mask_devs, codes, untrimmable=0):
    """Mean, sigma (n - 1), least and greatest untrimmed gain, the codes' range, the worst mask
    and the count outside it, of the samples the trim could take, and how many it could not."""
    n = len(gains)
    if n < 2 or len(mask_devs) != n or len(codes) != n:
        raise McError(f"{len(gains)} gains, {len(mask_devs)} mask figures and {len(codes)} codes: "
                      "need two or more of each, equal in number")
    values = [float(v) for v in list(gains) + list(mask_devs) + list(codes)]
    if any(math.isnan(v) or math.isinf(v) for v in values):
        raise McError("a sample's figure is not finite")
    mean = sum(gains) / n
    sigma = math.sqrt(sum((g - mean) ** 2 for g in gains) / (n - 1))
    outside = sum(1 for d in mask_devs if d > MASK_MAX_DB)
    return {"n": n, "mean": mean, "sigma": sigma, "least": min(gains), "greatest": max(gains),
            "code_least": int(min(codes)), "code_greatest": int(max(codes)), "worst": max(mask_devs),
            "outside": outside, "untrimmable": untrimmable}


def collect(spec_dir, samples):
    """Untrimmed gains, mask figures and codes of the trimmed samples, and the count of samples
    whose run says the trim could not take them."""
    gains, devs, codes, untrimmable = [], [], [], 0
    for k in range(1, samples + 1):
        log = os.path.join(spec_dir, "ac", f"tt_temp_27.0_vdd_1.5_sample_{k}", "command.log")
        if os.path.isfile(log) and UNTRIMMABLE in open(log).read():
            untrimmable += 1
            continue
        fig = read_figures(log)
        missing = [n for n in ("untrimmed_gain_db", "mask_dev_db", "trim_code") if n not in fig]
        if missing:
            raise McError(f"sample {k} printed no {', '.join(missing)} ({log})")
        gains.append(fig["untrimmed_gain_db"])
        devs.append(fig["mask_dev_db"])
        codes.append(fig["trim_code"])
    return gains, devs, codes, untrimmable


def main(argv):
    samples = int(argv[0]) if argv else 200
    if samples < 200:
        raise SystemExit("mc: at least 200 samples")
    cores = str(os.cpu_count() or 2)
    print(f"mc: ac bench at tt 27 C, {samples} samples on {cores} cores", flush=True)
    cmd = ["signoff", "sim", "signoff/logfilter.toml", "ac", "--schematic", "--corner", "tt",
           "--at", "temp=27", "--at", "vdd=1.5", "--samples", str(samples), "--out", OUT, "-j", cores]
    # signoff sim exits 1 when a row is missed; every sample's own log is read below
    subprocess.run(cmd, cwd=ROOT, stdout=subprocess.DEVNULL)
    try:
        s = summary(*collect(os.path.join(ROOT, OUT, "spec"), samples))
    except McError as exc:
        raise SystemExit(f"mc: {exc}")
    print(f"untrimmed_gain_mean_db = {s['mean']:.4f}")
    print(f"untrimmed_gain_sigma_db = {s['sigma']:.4f}")
    print(f"untrimmed_gain_min_db = {s['least']:.4f}")
    print(f"untrimmed_gain_max_db = {s['greatest']:.4f}")
    print(f"trim_codes = {s['code_least']} to {s['code_greatest']}")
    print(f"untrimmable = {s['untrimmable']} of {samples}")
    print(f"mask_worst_db = {s['worst']:.4f}")
    print(f"outside_mask = {s['outside']} of {s['n']}")


if __name__ == "__main__":
    main(sys.argv[1:])
