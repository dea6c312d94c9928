# hv PMOS mirror 1:1 on 3.3 V (the limits' row hvpmirror_ratio, 50 uA): groups A (diode) and
# B of two units of two fingers each, row ABBA, one dummy finger at each end, in a thick-oxide
# ntap ring in the n-well, which is the PMOS bulk and the supply.
mirror {
    name mirror_hvp device sg13_hv_pmos w 4.0 l 4.0 fingers 2 rows 1 dummies 1 ring well
    groups {A 2 B 2} diode A
    pins {A din B dout s vdd}
}
