* ring_well: an ntap ring in an n-well (port well) around one lv PMOS whose bulk is the well.
.subckt ring_well d g s well
XM1 d g s well sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends ring_well
