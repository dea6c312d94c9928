# lv NMOS mirror 1:1 (the limits' row nmirror_ratio, 50 uA): groups A (diode) and B of two
# units of two fingers each, rows AB and BA (a cross quad), one dummy finger at each row
# end, in a ptap ring.
mirror {
    name mirror_lvn device sg13_lv_nmos w 4.0 l 4.0 fingers 2 rows 2 dummies 1 ring sub
    groups {A 2 B 2} diode A
    pins {A din B dout s vss}
}
