* mim_array: cap_cmim groups A (topA) and B (topB) of four 10 x 10 um units each on one bottom
* plate (bot), checkerboard ABAB/BABA, a ring of 16 dummy units (top tied to bot), ptap ring vss.
.subckt mim_array topA topB bot vss
XA topA bot cap_cmim w=10u l=10u m=4
XB topB bot cap_cmim w=10u l=10u m=4
XD bot bot cap_cmim w=10u l=10u m=16
.ends mim_array
