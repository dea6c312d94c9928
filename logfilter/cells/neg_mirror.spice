* neg_mirror: sign inverter, 3:1
* The injector's collector (in) is fed by a cascoded PMOS diode (XP1, XPC1) and copied 1:1 by
* XP2, XPC2 into a cascoded NMOS diode (XN1, XNC). XN2 sinks three times that current from the
* state node (out), so the node loses twice what the injector gave it.
* Both PMOS drains sit at vcp plus one Vsg, and XN1's drain sits at vcn less one Vgs, which
* tune_bias puts at the state nodes' own voltage: every mirror pair works at equal Vds, so the
* ratio holds over the tuning range. The PMOS cascodes are 0.5 um long because their own output
* conductance sets the residual Vds error of XP1 against XP2.
* XN1 and XN2 are fingers of 1.25 um, 4 against 12, as the library's mirror_inv draws them.
.subckt neg_mirror in out vdd vss vcp vcn
XP1 dp1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=4
XPC1 in vcp dp1 vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4
XP2 dp2 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=4
XPC2 d3 vcp dp2 vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4
XNC d3 vcn dn vss sg13_lv_nmos w=5u l=0.25u ng=1 m=8
XN1 dn d3 vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=4
XN2 out d3 vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=12
.ends neg_mirror
