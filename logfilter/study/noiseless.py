"""Filter noise with MOS and rppd noiseless

    python3 logfilter/study/noiseless.py POINT [POINT ...]

POINT is one folder of a `signoff sim signoff/logfilter.toml noisepred` run
(OUT/spec/noisepred/CORNER_temp_T). Its deck runs again on a copy of the kit's models in which
the MOS and rppd noise is switched off, so that what is left is the npn13G2 units' own noise.
The copies live in build/noiseless.
"""
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import noise  # noqa: E402
import spice  # noqa: E402  (logfilter/benches, put on the path by noise)

KIT = "ihp-sg13g2"
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
# PSP 103's thermal channel noise (fnto, fntedgeo, and with them the induced gate noise) and
# flicker noise (the local-scaling nf* of the channel and the edge device)
PSP_NOISE = ("fnto", "fntedgeo", "fntexcl", "nfalw", "nfblw", "nfclw", "nfaedgelw", "nfbedgelw", "nfcedgelw")
MOS_PARMS = ("sg13g2_moslv_parm.lib", "sg13g2_moshv_parm.lib")


class NoiselessError(Exception):
    pass


def quiet_psp(text):
    """A PSP parameter file with every noise coefficient of PSP_NOISE at zero; each must be
    there."""
    for name in PSP_NOISE:
        text, count = re.subn(rf"(?i)\b({name}\s*=\s*)[-+0-9.eE]+", r"\g<1>0.0", text)
        if not count:
            raise NoiselessError(f"the MOS parameters hold no {name}")
    return text


def quiet_resistors(text):
    """rppd and the kit's other r3_cmc resistors with sw_noise = 0 on their element."""
    text, count = re.subn(r"(?m)^\+sw_mman=0\s*$", "+sw_mman=0 sw_noise=0", text)
    if not count:
        raise NoiselessError("no r3_cmc element ends in sw_mman=0")
    return text


def quiet_capacitors(text):
    """cap_cmim's series resistor noiseless."""
    text, count = re.subn(r"(?m)^(R1 PLUS 1 r=\S+)\s*$", r"\1 noisy=0", text)
    if count != 1:
        raise NoiselessError(f"cap_cmim's series resistor found {count} times, not once")
    return text


EDITS = {**{name: quiet_psp for name in MOS_PARMS}, "resistors_mod.lib": quiet_resistors,
         "capacitors_mod.lib": quiet_capacitors}


def make_kit(pdk_root, dst_root):
    """A kit under dst_root whose models are the quiet copy and whose OSDI files are the kit's.
    The kit's .spiceinit puts $PDK_ROOT/$PDK's models on ngspice's sourcepath, and the corner
    libraries include their model files by bare name, so the copy takes effect only with
    PDK_ROOT set to dst_root."""
    src = os.path.join(pdk_root, MODELS)
    dst = os.path.join(dst_root, MODELS)
    if os.path.isdir(dst_root):
        shutil.rmtree(dst_root)
    shutil.copytree(src, dst)
    for name, edit in EDITS.items():
        path = os.path.join(dst, name)
        with open(path) as fh:
            text = edit(fh.read())
        with open(path, "w") as fh:
            fh.write(text)
    os.symlink(os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "osdi"),
               os.path.join(dst_root, KIT, "libs.tech", "ngspice", "osdi"))
    return dst


def header(text, pdk_root, dst_root):
    """The run's header with the kit's model folder replaced by the quiet copy."""
    kit = os.path.join(pdk_root, MODELS)
    if kit not in text:
        raise NoiselessError(f"the header names no model of {kit}")
    return text.replace(kit, os.path.join(dst_root, MODELS))


def totals(tot):
    """Noise power (A^2) by kind from a noise2 plot: npn, mos, res."""
    out = {"npn": 0.0, "mos": 0.0, "res": 0.0}
    for kind, rms in noise.device_totals(tot).values():
        out[kind] += rms * rms
    return out


def run_point(point, pdk_root, dst_root):
    name = os.path.basename(os.path.normpath(point))
    work = os.path.join(ROOT, "build", "noiseless", name)
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    # copy the deck beside the kit's .spiceinit
    with open(os.path.join(point, "noisepred.sp")) as fh:
        deck = fh.read()
    deck = re.sub(r"(?m)^\.include \S*/(header|cells)\.spice$", r".include \1.spice", deck)
    with open(os.path.join(work, "noisepred.sp"), "w") as fh:
        fh.write(deck)
    shutil.copy(os.path.join(point, "cells.spice"), work)
    with open(os.path.join(point, "header.spice")) as fh:
        head = header(fh.read(), pdk_root, dst_root)
    with open(os.path.join(work, "header.spice"), "w") as fh:
        fh.write(head)
    shutil.copy(os.path.join(pdk_root, KIT, "libs.tech", "ngspice", ".spiceinit"), work)

    # run it on the quiet kit
    print(f"noiseless: {name}: ngspice in {work}", flush=True)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=dst_root, OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", "noisepred.sp"], cwd=work, capture_output=True, text=True, env=env)
    with open(os.path.join(work, "noisepred.out"), "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode:
        raise NoiselessError(f"{name}: ngspice failed ({res.returncode})")

    # compare with the run's own split
    figures = noise.figures(os.path.join(point, "command.log"))
    iref = figures["iref_ua"] * 1e-6
    lo, hi = noise.band(noise.EDGE)
    quiet = noise.integrate(*noise.spectrum(spice.read_raw(os.path.join(work, "noisepred_spec.raw"))), lo, hi)
    tot = spice.read_raw(os.path.join(work, "noisepred_tot.raw"))
    whole = float(abs(tot["v(onoise_total)"][0]))
    left = totals(tot)
    before = totals(spice.read_raw(os.path.join(point, "noisepred_tot.raw")))
    if not left["npn"] > 0:
        raise NoiselessError(f"{name}: no npn13G2 noise in the noiseless run")
    from_share = figures["dr_pred_db"] + 10 * math.log10(100 / figures["share_npn_pct"])
    print(f"{name}: dr_pred_db = {figures['dr_pred_db']:.6g}")
    print(f"{name}: share_npn_pct = {figures['share_npn_pct']:.6g}")
    print(f"{name}: dr_npn_from_share_db = {from_share:.6g}")
    print(f"{name}: dr_noiseless_db = {noise.dr_db(iref, quiet):.6g}")
    print(f"{name}: inoise_noiseless_na = {quiet * 1e9:.6g}")
    print(f"{name}: npn_over_whole_pct = {100 * left['npn'] / whole ** 2:.6g}")
    print(f"{name}: mos_left_pct = {100 * left['mos'] / whole ** 2:.6g}")
    print(f"{name}: rppd_left_pct = {100 * left['res'] / whole ** 2:.6g}")
    print(f"{name}: npn_change_pct = {100 * (math.sqrt(left['npn'] / before['npn']) - 1):.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not os.path.isdir(os.path.join(pdk_root, MODELS)):
        raise SystemExit(f"noiseless: $PDK_ROOT holds no {MODELS}")
    dst_root = os.path.join(ROOT, "build", "noiseless", "pdk")
    try:
        make_kit(pdk_root, dst_root)
        print(f"noiseless: quiet models in {dst_root}", flush=True)
        for point in argv:
            run_point(point, pdk_root, dst_root)
    except (NoiselessError, noise.StudyError, spice.SimError, KeyError) as exc:
        raise SystemExit(f"noiseless: {exc}")


if __name__ == "__main__":
    main()
