"""Noise split of one .noise run

    python3 logfilter/study/noise_split.py NOISE.raw

NOISE.raw is ngspice's integrated noise plot (noise2) written with `write FILE all` from a
run whose noise line ends in a summary count. The split is noise.py's (see noise.md).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import noise  # noqa: E402
import spice  # noqa: E402


def main(path):
    raw = spice.read_raw(path)
    if "v(onoise_total)" not in raw:
        raise SystemExit("noise_split: no onoise_total in the file")
    whole = float(abs(raw["v(onoise_total)"][0]))
    try:
        share = noise.split(noise.device_totals(raw), whole)
    except noise.StudyError as exc:
        raise SystemExit(f"noise_split: {exc}")
    print(f"total = {whole * 1e9:.4g} nA rms")
    for group, part in sorted(share.items(), key=lambda x: -x[1]):
        print(f"{group} = {math.sqrt(part) * whole * 1e9:.4g} nA rms, {100 * part:.1f} % of the noise power")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
