* ring_sub: a ptap ring (port sub) around one lv NMOS whose bulk is the substrate.
.subckt ring_sub d g s sub
XM1 d g s sub sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends ring_sub
