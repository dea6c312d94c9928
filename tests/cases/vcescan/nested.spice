* Vce scan case: a top cell with two npn13G2 in a subcell, one at the top, and a
* MOS and a capacitor that the scan must pass over.
.subckt pair c b e sub
XQ1 c b e sub npn13G2 Nx=1
XQ2 c2 b e sub npn13g2 nx=1
XM1 c2 b sub sub sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends pair
.subckt top vdd vss in out
Xp vdd in mid vss pair
XQ3 out
+ in vss vss npn13G2 Nx=1   $ a continuation line
XC1 mid vss cap_cmim w=20u l=20u m=1
.ends top
