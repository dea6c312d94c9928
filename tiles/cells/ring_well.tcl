# A closed ntap ring in an n-well, contacted on every side, one labelled supply port, around
# the device it guards: one lv PMOS, W = 1 um, L = 0.13 um, its bulk the well.
load ring_well -silent
mos_unit {name M1 type lv_pmos w 1.0 l 0.13 at {1.935 1.5} pins {d d g g s s}}
ring {name ring_well kind well width 0.5 enclose {0 0 4 4} pins {sub well}}
