# lv PMOS mirror 1:1 (the limits' row pmirror_ratio, 50 uA): groups A (diode) and B of two
# units of two fingers each, row ABBA, one dummy finger at each end, in an ntap ring in the
# n-well, which is the PMOS bulk and the supply.
mirror {
    name mirror_lvp device sg13_lv_pmos w 4.0 l 4.0 fingers 2 rows 1 dummies 1 ring well
    groups {A 2 B 2} diode A
    pins {A din B dout s vdd}
}
