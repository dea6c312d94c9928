* tune_bias: the tuning-current input and the bias lines of every mirror of the filter.
*   vbn (= itune): itune flows into an NMOS diode of 40 unit cells (4/2 um), the sinks' gate.
*   vbp: 40 NMOS units pull the same current from a PMOS diode of 40 units. The puller is
*     cascoded (XNC) with its gate at vcn, one NMOS unit's Vgs above the itune diode (XNCD,
*     fed one PMOS unit), so that its drain sits at the diode's own voltage, as the sinks'
*     drains do at the state nodes: without the cascode its current is 24 % high.
*   vcp: one unit of I_t / 40 through scaled copies of neg_mirror's XP1 and XPC2 in series,
*     two Vsg below vdd: the cascode gate of the sign inverters' PMOS side.
* Keep-alive (design review DR-6): an rppd resistor from vdd adds about 5 uA to itune, so
* every mirror, state and shifted node stays biased when itune = 0.
.subckt tune_bias vdd vss itune vbp vcp
XN1 itune itune vss vss sg13_lv_nmos w=4u l=2u ng=1 m=40
XN2 x itune vss vss sg13_lv_nmos w=4u l=2u ng=1 m=40
XNC vbp vcn x vss sg13_lv_nmos w=4u l=2u ng=1 m=40
XNCD vcn vcn itune vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XPD vcn vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XP1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=40
XNB vcp itune vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XPD1 p1 p1 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 m=1
XPD2 vcp vcp p1 vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 m=1
XRKA vdd itune vss rppd w=0.5u l=480u b=0 m=1
.ends tune_bias
