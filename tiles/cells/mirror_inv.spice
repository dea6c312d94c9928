* mirror_inv: the NMOS half of the filter's 3:1 sign inverter, A (dn) : B (out) = 1 : 3, units
* of two fingers (W 1.25 um, L 0.25 um), rows BABB / BBAB, one dummy finger at each row end,
* gate g, in a ptap ring (vss).
.subckt mirror_inv dn out g vss
XA dn g vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=4
XB out g vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=12
XD1 vss vss vss vss sg13_lv_nmos w=1.25u l=0.25u ng=1 m=4
.ends mirror_inv
