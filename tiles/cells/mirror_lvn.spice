* mirror_lvn: lv NMOS mirror 1:1, groups A (diode, din) and B (dout) of two units of two
* fingers (W 4 um, L 4 um each), rows AB and BA (a cross quad), one dummy finger at each row
* end, in a ptap ring (vss).
.subckt mirror_lvn din dout vss
XA din din vss vss sg13_lv_nmos w=4u l=4u ng=1 m=4
XB dout din vss vss sg13_lv_nmos w=4u l=4u ng=1 m=4
XD1 vss vss vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
XD2 vss vss vss vss sg13_lv_nmos w=4u l=4u ng=1 m=1
.ends mirror_lvn
