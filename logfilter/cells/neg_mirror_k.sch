v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 20 0 0 {name=p2 lab=out}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vcp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P1 w=0.9u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=dp1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=PC1 w=3u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 30 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 270 -30 0 0 {name=l7 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=P2 w=0.9u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=PC2 w=3u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l13 sig_type=std_logic lab=d3}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 770 -30 0 0 {name=l15 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=NC w=3u l=0.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=d3}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=N1 w=0.375u l=0.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1230 0 0 0 {name=l22 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1270 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=N2 w=0.375u l=0.25u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1520 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=vss}
