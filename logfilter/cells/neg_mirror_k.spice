* neg_mirror_k: sign inverter of the constant term, 3:1
* neg_mirror at 0.3 of its widths: the constant term's injector carries about 0.15 I_t against
* the signal terms' 0.4 to 0.65 I_t, so its devices work at the current densities that vcp and
* vcn are made for and it follows state 3 as fast as the others.
* XN1 and XN2 are fingers of 0.375 um, 4 against 12, so that the mirror generator draws them
* in two-finger units as mirror_inv's groups (2 and 6). Fingers of 0.75 um would make groups
* of 1 and 3, two odd counts, which its common centroid cannot hold.
* XP1 and XP2 are four fingers of 0.9 um each, the same 3.6 um as two of 1.8 um, so that the
* generator draws them as a common-centroid pair of two-finger units (ABBA); one unit each
* would again be two odd groups.
.subckt neg_mirror_k in out vdd vss vcp vcn
XP1 dp1 in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=4
XPC1 in vcp dp1 vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=2
XP2 dp2 in vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=4
XPC2 d3 vcp dp2 vdd sg13_lv_pmos w=3u l=0.5u ng=1 m=2
XNC d3 vcn dn vss sg13_lv_nmos w=3u l=0.25u ng=1 m=4
XN1 dn d3 vss vss sg13_lv_nmos w=0.375u l=0.25u ng=1 m=4
XN2 out d3 vss vss sg13_lv_nmos w=0.375u l=0.25u ng=1 m=12
.ends neg_mirror_k
