* bias_snk: one unit of the tuning-current sinks, I_t / 40 at the gate voltage vbn that
* tune_bias makes; instances take m for multiples (logfilter_core: m = 40 for I_t).
* W/L = 8/4 um: moderate inversion, about 0.12 V of saturation headroom at the top of the
* tuning range (the state nodes sit near 0.27 V).
.subckt bias_snk in vss vbn
XM1 in vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=1
.ends bias_snk
