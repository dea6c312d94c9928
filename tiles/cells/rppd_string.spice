* rppd_string: groups A (a1 to a2) and B (b1 to b2) of four rppd segments each (W 2 um,
* L 20 um), row ABABBABA, each group in series, a dummy segment at each end tied to the ptap
* ring (vss), which is also the resistors' substrate.
.subckt rppd_string a1 a2 b1 b2 vss
XA1 a1 na1 vss rppd w=2u l=20u
XA2 na1 na2 vss rppd w=2u l=20u
XA3 na2 na3 vss rppd w=2u l=20u
XA4 na3 a2 vss rppd w=2u l=20u
XB1 b1 nb1 vss rppd w=2u l=20u
XB2 nb1 nb2 vss rppd w=2u l=20u
XB3 nb2 nb3 vss rppd w=2u l=20u
XB4 nb3 b2 vss rppd w=2u l=20u
XD1 vss vss vss rppd w=2u l=20u
XD2 vss vss vss rppd w=2u l=20u
.ends rppd_string
