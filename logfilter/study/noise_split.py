"""Split the filter's integrated output noise by part, from ngspice's integrated noise plot
(noise2, written with `write FILE all`): each device's total, squared and summed by part.

    python3 logfilter/study/noise_split.py NOISE.raw

The npn13G2 units' own totals (their device and the resistors of the kit's subcircuit) are
consistent: each is the root sum of its listed sources. The MOS devices' totals are not:
summed, they come to more than the whole output noise (the cause was not looked into). So
the npn13G2 share is their sum, the MOS share is what the whole total leaves, and the MOS parts (the tuning-current sinks XK*, sources XB*, sign
inverters XN*, the tuning input) are only ranked by their reported totals.
"""
import collections
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spice  # noqa: E402

TOTAL_NAME = re.compile(r"^v\(onoise_total_(\w)\.(xdut\.[\w.]+?)\.(qnpn13g2|nsg13_lv_[pn]mos|rt|rsub)\)$")
FLICKER = re.compile(r"^v\(onoise_total_n\.(xdut\.[\w.]+?)\.nsg13_lv_[pn]mos_flicker\)$")


def part(path):
    if ".xtune." in path + ".":
        return "tune_bias"
    inst = path.split(".")[2] if path.count(".") >= 2 else path
    for prefix, name in (("xq", "npn13G2"), ("xk", "sinks (bias_snk)"), ("xb", "sources (bias_src)"), ("xn", "sign inverters (neg_mirror)")):
        if inst.startswith(prefix):
            return name
    return "other"


def split(raw):
    if "v(onoise_total)" not in raw:
        raise SystemExit("noise_split: no onoise_total in the file")
    total = float(abs(raw["v(onoise_total)"][0]))
    power = collections.defaultdict(float)
    flicker = collections.defaultdict(float)
    for key, val in raw.items():
        m = TOTAL_NAME.match(key)
        if m:
            kind, path, dev = m.groups()
            name = "npn13G2" if dev in ("qnpn13g2", "rt", "rsub") else part(path)
            power[name] += float(abs(val[0])) ** 2
            continue
        m = FLICKER.match(key)
        if m:
            flicker[part(m.group(1))] += float(abs(val[0])) ** 2
    if "npn13G2" not in power:
        raise SystemExit("noise_split: no npn13G2 noise in the file")
    if power["npn13G2"] > total ** 2 * 1.001:
        raise SystemExit("noise_split: the npn13G2 noise alone exceeds the total")
    return total, power, flicker


def main(path):
    total, power, flicker = split(spice.read_raw(path))
    hbt = power["npn13G2"]
    print(f"total = {total * 1e9:.4g} nA rms")
    print(f"npn13G2 = {math.sqrt(hbt) * 1e9:.4g} nA rms, {100 * hbt / total ** 2:.1f} % of the noise power")
    print(f"MOS (the rest) = {math.sqrt(max(total ** 2 - hbt, 0)) * 1e9:.4g} nA rms, "
          f"{100 * (1 - hbt / total ** 2):.1f} % of the noise power")
    mos = {k: v for k, v in power.items() if k != "npn13G2"}
    for name, p in sorted(mos.items(), key=lambda x: -x[1]):
        fl = flicker.get(name, 0.0)
        print(f"  rank: {name} reports {math.sqrt(p) * 1e9:.4g} nA (flicker {100 * fl / p if p else 0:.1f} % of it)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
