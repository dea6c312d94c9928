# rppd string, two groups of equal segment count (the limits' row rppd_ratio): A and B of
# four segments each (W 2 um, L 20 um, about 2.6 kohm), row ABABBABA, each group in series,
# one dummy segment at each end, in a ptap ring.
rppd_string {
    name rppd_string seg {2.0 20.0} groups {A 4 B 4} dummies 1 ring sub
    pins {A {a1 a2} B {b1 b2} sub vss}
}
