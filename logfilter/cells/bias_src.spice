* bias_src: one unit of the tuning-current sources, I_t / 40 from vdd at the gate voltage
* vbp that tune_bias makes; instances take m for multiples.
.subckt bias_src out vdd vbp
XM1 out vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
.ends bias_src
