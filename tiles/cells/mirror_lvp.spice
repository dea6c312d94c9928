* mirror_lvp: lv PMOS mirror 1:1, groups A (diode, din) and B (dout) of two units of two
* fingers (W 4 um, L 4 um each), row ABBA, one dummy finger at each end, in an ntap ring in the
* n-well (vdd, the sources and the bulk).
.subckt mirror_lvp din dout vdd
XA din din vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=4
XB dout din vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=4
XD1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
XD2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends mirror_lvp
