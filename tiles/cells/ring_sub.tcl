# A closed ptap ring in the substrate, contacted on every side, one labelled supply port,
# around the device it guards: one lv NMOS, W = 1 um, L = 0.13 um, its bulk the substrate.
load ring_sub -silent
mos_unit {name M1 type lv_nmos w 1.0 l 0.13 at {1.935 1.5} pins {d d g g s s}}
ring {name ring_sub kind sub width 0.5 enclose {0 0 4 4} pins {sub sub}}
