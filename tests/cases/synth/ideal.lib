* Ideal stand-ins for the synthesis tests: the core's netlist takes its devices by
* name, and these replace them. Global parameters: it (I_t), bu (unit bias cells per I_t),
* is_u (saturation current of one npn13G2 unit), nut (n Ut), ratio (the sign inverter's
* current ratio), lag (the sign inverter's time constant, 0 for none), tl (one trim step
* over I_t). Not for any signed-off block.
.subckt npn13G2 c b e bn Nx=1
* exponential collector current, no base current, nothing else
B1 c e I = is_u * Nx * exp((v(b) - v(e)) / nut)
.ends npn13G2
.subckt cap_cmim plus minus w=20u l=20u
* the kit's typical area and perimeter capacitance, ideal
C1 plus minus {1.5e-15 * (w / 1e-6) * (l / 1e-6) + 40e-18 * 2 * ((w + l) / 1e-6)}
.ends cap_cmim
.subckt bias_src out vdd vbp
I1 vdd out {it / bu}
.ends bias_src
.subckt bias_snk in vss vbn
I1 in vss {it / bu}
.ends bias_snk
.subckt neg_mirror in out vdd vss vcp vcn
* the collector's current, sensed at the rail, sunk ratio times from the state node after
* a pole of time constant lag (1 ohm and lag farad)
V1 vdd in 0
F1 vss x V1 1
R1 x vss 1
C1 x vss {lag}
G1 out vss x vss {ratio}
.ends neg_mirror
.subckt neg_mirror_k in out vdd vss vcp vcn
* the collector's current, sensed at the rail, sunk ratio times from the state node after
* a pole of time constant lag (1 ohm and lag farad)
V1 vdd in 0
F1 vss x V1 1
R1 x vss 1
C1 x vss {lag}
G1 out vss x vss {ratio}
.ends neg_mirror_k
.subckt rppd 1 2 bn w=2u l=2u b=0
* the kit model's typical value: 260 ohm per square over a line 12 nm wider, 35 ohm um per end
R1 1 2 {260 * l / (w + 0.012e-6) + 2 * 35e-6 / w}
.ends rppd
.subckt out_trim se ns vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 trim6
* the code's steps of tl I_t into se and out of ns, a bit high above half the rail
B1 vdd se I = it * tl * ((v(trim0) > 0.75) + 2 * (v(trim1) > 0.75) + 4 * (v(trim2) > 0.75) + 8 * (v(trim3) > 0.75) + 16 * (v(trim4) > 0.75) + 32 * (v(trim5) > 0.75) + 64 * (v(trim6) > 0.75))
B2 ns vss I = it * tl * ((v(trim0) > 0.75) + 2 * (v(trim1) > 0.75) + 4 * (v(trim2) > 0.75) + 8 * (v(trim3) > 0.75) + 16 * (v(trim4) > 0.75) + 32 * (v(trim5) > 0.75) + 64 * (v(trim6) > 0.75))
.ends out_trim
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
* the lead's switch as a short: the model holds the resistor alone
R1 d s 1e-3
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
* the output level shift's bypass, which carries no signal, as nothing
R1 d s 1e12
.ends sg13_lv_pmos
