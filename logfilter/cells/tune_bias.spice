* tune_bias: tuning input and bias lines
* itune, a tenth of I_t (design.toml: tuning.input_ratio), flows into a cascoded NMOS diode of
* 4 unit cells (8/4 um), the sinks' reference: the core's sinks and sources have 40 unit cells
* per I_t, so they carry ten times the tuning input, and the supply carries no second I_t for
* the references. XN2 pulls the same current from a PMOS diode of 4 units, the sources'
* reference. Both NMOS drains are held at the state nodes' voltage by cascodes on vcn, so the
* references work at the Vds of the sinks they feed.
* vbn and vbp reach the core through rppd resistors that, with the lines' gate capacitance, cut
* the references' own noise above about 300 kHz. Above that corner the states' signal reaches
* the lines through the sinks' and sources' Cgd, so each line carries MOS capacitance that
* holds it (XCN about 50 pF, XCP about 20 pF): without it the passband bent by 0.3 dB between
* 100 kHz and 1 MHz (logfilter/study/core.md). Without the resistors, ngspice's operating point
* fails at -40 C. XCP is thick-oxide: the gate current of thin oxide at 0.6 V, flowing out
* through XRP, lifted vbp by 5.5 mV at 85 C at the top of the range, and the gain there with it.
* est copies a state node: vref plus one npn13G2 Vbe at I_t / 40 less one at I_t / 20, the
* ratio I_ref / I_t of the core; XNE sinks two units more than XQR2 carries, those that XNCR
* and XNL bring in.
* vcn is one NMOS Vgs above est at the sign inverters' current density, vcp one PMOS Vsg
* below vdd at five times that of their cascodes, which puts their PMOS drains about 0.2 V
* below vdd.
* Keep-alive: an rppd resistor from vdd adds about 0.3 uA to itune (about 3 uA of I_t), so every
* mirror, state and shifted node stays biased when itune = 0; it is a tenth of what it was when
* itune was I_t itself, so that the edge at the bottom of the tuning range stays below 25 MHz.
* It does not charge the state capacitors during a 1 us ramp of the rail, so a second branch,
* about 8 uA through XQD and XRCL, makes vcl, one Vbe over 0.17 V: npn13G2 followers from vcl
* (XQCLE here on est, QCL1 to QCL3 in the core on the state nodes) hold those nodes at about
* 0.2 V while the rail ramps, so that no injector sees the whole rail. In operation the nodes
* sit near 0.31 V and the followers carry under 0.1 uA. XPSU starts vcn while the rail ramps:
* with vcn low the inverters' NMOS diodes are cut off, their outputs sink hundreds of uA and
* pull a state node to the rail's foot (1.514 V of Vce at ss 85 C on 1.575 V with it 80 um long).
* vlead, the gate of the lead's switch, sits one long NMOS Vgs above est at I_t / 40, so the
* switch's resistance falls with the tuning current.
.subckt tune_bias vdd vss itune vref vbp vbn vcp vcn vcl vlead
* references
XNI dni itune vss vss sg13_lv_nmos w=8u l=4u ng=1 m=4
XNCI itune vcn dni vss sg13_lv_nmos w=5u l=0.25u ng=1 m=2
XN2 dn2 vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=4
XNC2 vbpr vcn dn2 vss sg13_lv_nmos w=5u l=0.25u ng=1 m=2
XP1 vbpr vbpr vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=4
* gate line filters
XRN itune vbn vss rppd w=0.5u l=38u b=0 m=1
XRP vbpr vbp vdd rppd w=0.5u l=38u b=0 m=1
* line capacitors
XCN vss vbn vss vss sg13_lv_nmos w=34u l=18.38u ng=1 m=8
XCP vdd vbp vdd vdd sg13_hv_pmos w=34u l=18.38u ng=1 m=8
* state node replica
XPA r1 vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
XQR1 r1 r1 vref vss npn13G2 Nx=1
XQR2 vdd r1 est vss npn13G2 Nx=1
XNE est vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=4
* cascode gates
XPB vcn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
XNCR vcn vcn est vss sg13_lv_nmos w=2u l=0.25u ng=1 m=1
XNB vcp vbn vss vss sg13_lv_nmos w=8u l=4u ng=1 m=2
XPCR vcp vcp vdd vdd sg13_lv_pmos w=0.6u l=0.75u ng=1 m=1
* lead switch gate
XPL vlead vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 m=1
XNL vlead vlead est vss sg13_lv_nmos w=1u l=8u ng=1 m=1
* start-up
XPSU vcn vss vdd vdd sg13_lv_pmos w=0.36u l=48u ng=1 m=1
* keep-alive: into itune, and the start-up clamp's line, one Vbe over 0.17 V at about 8 uA
XRKA vdd itune vss rppd w=0.5u l=4800u b=0 m=1
XRKC vdd vcl vss rppd w=0.5u l=133u b=0 m=1
XQD vcl vcl xcl vss npn13G2 Nx=1
XRCL xcl vss vss rppd w=0.5u l=41u b=0 m=1
XQCLE vdd vcl est vss npn13G2 Nx=1
.ends tune_bias
