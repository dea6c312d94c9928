* neg_mirror: the sign inverter of a negative coefficient. The injector's collector current X
* (into in) comes from vdd through a PMOS diode (XP1), is mirrored by XP2 into an NMOS diode
* (XN1) and out of the state node (out) by XN2: the node loses about twice what the injector
* gave it, net -1. L = 0.25 um keeps the path's lag at about 4 degrees at 50 MHz and 150 uA.
* XPC2 cascodes XP2 with a gate (vcp) that tune_bias holds two PMOS Vsg below vdd, so XP2's
* drain sits near XP1's. XN2 (8 x 5.15 um) against XN1 (4 x 5 um): the output NMOS works at
* the state node's 0.31 V against the diode's 0.35 to 0.48 V, and this ratio puts the filter's
* DC gain within 0.4 dB of 0 dB at tt 27 C (ac bench). Its ratio still falls with the current
* (2.2 at 50 uA, 1.95 at 300 uA), so its small-signal gain is below its DC ratio: the sizing
* study (issue 6) owns this.
.subckt neg_mirror in out vdd vss vcp
XP1 in in vdd vdd sg13_lv_pmos w=5u l=0.25u ng=1 m=4
XP2 d2 in vdd vdd sg13_lv_pmos w=5u l=0.25u ng=1 m=4
XPC2 nd vcp d2 vdd sg13_lv_pmos w=5u l=0.25u ng=1 m=4
XN1 nd nd vss vss sg13_lv_nmos w=5u l=0.25u ng=1 m=4
XN2 out nd vss vss sg13_lv_nmos w=5.15u l=0.25u ng=1 m=8
.ends neg_mirror
