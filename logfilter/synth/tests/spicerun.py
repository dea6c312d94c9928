"""Run the written core netlist in ngspice with the ideal stand-ins (ideal.lib): DC point,
then AC from iin to iout, the sign inverters lagging by a pole of time constant lag (s).
Returns (frequencies in Hz, complex gain, {node: volts})."""
import os
import subprocess
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
IDEAL = os.path.join(HERE, "..", "..", "..", "tests", "cases", "synth", "ideal.lib")
IS_U = 1e-18


def run(des, core_text, freqs, extra="", keep=None, lag=0.0, code=None):
    """code: the output trim's code, the design's nominal one if None."""
    import netlist
    code = des.trim_nominal if code is None else code
    with tempfile.TemporaryDirectory() as tmp:
        d = keep or tmp
        os.makedirs(d, exist_ok=True)
        nodes = netlist.dc_point(des, 0.25, IS_U, code)
        ports = netlist.core_ports(des).split()
        full = {k: (k if k in ports else f"xdut.{k}") for k in nodes if k != "vref"}
        nodeset = " ".join(f"v({full[k]})={nodes[k]:.6f}" for k in full)
        flist = " ".join(f"{f:.6e}" for f in freqs)
        periphery = "\n".join(line.replace(" vss ", " 0 ") for line in netlist.periphery(des))
        trim = "\n".join(f"VT{k} trim{k} 0 {1.5 if code >> k & 1 else 0}" for k in range(netlist.TRIM_BITS))
        deck = f"""synth test bench: ideal devices, AC from iin to iout
.param it={des.i_t} bu={des.bias_units} is_u={IS_U} nut={des.n_ut} ratio={des.inverter_ratio} lag={lag} tl={des.trim_lsb}
.include {os.path.normpath(IDEAL)}
.include core.spice
Xdut {netlist.core_ports(des).replace("vss", "0", 1)} logfilter_core
{periphery}
VDD vdd 0 1.5
VREF vref 0 0.25
VM vdd iout 0
IIN 0 iin dc 0 ac 1
VBP vbp 0 0
VBN vbn 0 0
VCP vcp 0 0
VCN vcn 0 0
* the start-up clamp off: its followers' bases at ground
VCL vcl 0 0
{trim}
{extra}
.nodeset {nodeset}
.control
set filetype=ascii
op
wrdata dc.txt {' '.join(f'v({full[k]})' for k in full)}
let flist = vector({len(freqs)})
compose fl values {flist}
ac list fl
wrdata ac.txt real(i(vm)) imag(i(vm))
.endc
.end
"""
        # ngspice's "ac list" needs a frequency list; compose a vector and pass it
        deck = deck.replace(f"let flist = vector({len(freqs)})\ncompose fl values {flist}\nac list fl",
                            "\n".join(f"ac lin 1 {f:.6e} {f:.6e}\nwrdata ac_{i}.txt real(i(vm)) imag(i(vm))"
                                      for i, f in enumerate(freqs)))
        deck = deck.replace("\nwrdata ac.txt real(i(vm)) imag(i(vm))", "")
        with open(os.path.join(d, "core.spice"), "w") as f:
            f.write(core_text)
        with open(os.path.join(d, "bench.sp"), "w") as f:
            f.write(deck)
        res = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=d, capture_output=True, text=True, timeout=600)
        if res.returncode != 0 or not os.path.exists(os.path.join(d, "dc.txt")):
            raise RuntimeError(f"ngspice failed:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}")
        dc = np.loadtxt(os.path.join(d, "dc.txt"))
        names = list(full)
        volts = dict(zip(names, dc[1::2] if dc.ndim == 1 else dc[0, 1::2]))
        h = []
        for i in range(len(freqs)):
            row = np.atleast_2d(np.loadtxt(os.path.join(d, f"ac_{i}.txt")))[0]
            h.append(row[1] + 1j * row[3])
        return np.asarray(freqs), np.asarray(h), volts
