# The NMOS half of the filter's 3:1 sign inverter (logfilter/cells/neg_mirror.spice, XN1 and
# XN2): A (the cascoded diode's lower device, drain dn) and B (out), 1:3, units of two fingers
# (W 1.25 um, L 0.25 um), two rows in common centroid. The gate is its own port (g): in the
# inverter it is the cascode's drain, not dn.
mirror {
    name mirror_inv device sg13_lv_nmos w 1.25 l 0.25 fingers 2 rows 2 dummies 1 ring sub
    groups {A 2 B 6} diode none
    pins {A dn B out g g s vss}
}
