"""ngspice runs and raw files"""
import os
import subprocess

import numpy as np


class SimError(Exception):
    pass


class Raw(dict):
    """Vectors of one raw file; a vector the file lacks is a SimError of its own."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, key):
        raise SimError(f"{self.path} has no vector {key}")


def run(deck_text, name, workdir, timeout=1800):
    """Write NAME.sp in workdir and run ngspice on it in one thread; fail on any error."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    # the kit of this project, whatever $PDK says (it is sky130A on these machines)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        res = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True,
                             text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice ran past {timeout} s") from None
    log = res.stdout + res.stderr
    with open(os.path.join(workdir, name + ".out"), "w") as f:
        f.write(log)
    bad = [l for l in log.splitlines() if l.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in l.lower() or "doanalyses" in l.lower()]
    if res.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed ({res.returncode}): " + "; ".join(bad[:5]))
    return log


def read_raw(path):
    """An ASCII raw file: {vector name (lower case): numpy array} (complex for AC)."""
    if not os.path.isfile(path):
        raise SimError(f"{path} was not written")
    with open(path) as f:
        lines = f.read().splitlines()
    names, npts, cplx, i = [], None, False, 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("Flags:"):
            cplx = "complex" in l
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            i += 1
            while i < len(lines) and lines[i].startswith(("\t", " ")) and not lines[i].startswith("Values"):
                parts = lines[i].split()
                names.append(parts[1].lower())
                i += 1
            continue
        elif l.startswith("Values:"):
            i += 1
            break
        i += 1
    if npts is None or not names:
        raise SimError(f"{path} is no raw file")
    vals = []
    for l in lines[i:]:
        for tok in l.split():
            vals.append(tok)
    nv = len(names)
    data = {n: [] for n in names}
    k = 0
    for p in range(npts):
        k += 1  # point index
        for j in range(nv):
            tok = vals[k]
            k += 1
            if cplx:
                re_, im_ = tok.split(",")
                data[names[j]].append(complex(float(re_), float(im_)))
            else:
                data[names[j]].append(float(tok))
    return Raw(path, {n: np.asarray(v) for n, v in data.items()})


def node_voltages(raw, nets):
    """Voltages of the scan's nets from a raw file's v(...) vectors."""
    out = {}
    for n in nets:
        for key in (f"v({n})", n):
            if key in raw:
                out[n] = np.real(raw[key])
                break
        else:
            raise SimError(f"the raw file has no voltage of net {n}")
    return out
