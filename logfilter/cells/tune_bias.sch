v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=itune}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vcp}
C {iopin.sym} -400 140 0 0 {name=p8 lab=vcn}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vcl}
C {iopin.sym} -400 180 0 0 {name=p10 lab=vlead}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=NI w=8u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dni}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=itune}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=NCI w=5u l=0.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=itune}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=dni}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=N2 w=8u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=NC2 w=5u l=0.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 770 30 0 0 {name=l15 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=P1 w=8u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=RN w=0.5u l=38u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1250 -30 0 0 {name=l21 sig_type=std_logic lab=itune}
C {lab_pin.sym} 1250 30 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RP w=0.5u l=38u b=0 m=1 model=rppd spiceprefix=X body=vdd}
C {lab_pin.sym} 1500 -30 0 0 {name=l23 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 1500 30 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=CN w=34u l=18.38u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1730 0 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1770 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=CP w=34u l=18.38u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=PA w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 30 0 0 {name=l33 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2230 0 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2270 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=QR1 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l37 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2480 0 0 0 {name=l38 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2520 30 0 0 {name=l39 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2520 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2750 0 0 0 {name=QR2 Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 0 0 0 {name=l42 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2770 30 0 0 {name=l43 sig_type=std_logic lab=est}
C {lab_pin.sym} 2770 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=NE w=8u l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l45 sig_type=std_logic lab=est}
C {lab_pin.sym} 2980 0 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3020 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 0 0 0 {name=PB w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 30 0 0 {name=l49 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3230 0 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3270 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3270 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=NCR w=2u l=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l53 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3480 0 0 0 {name=l54 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 3520 30 0 0 {name=l55 sig_type=std_logic lab=est}
C {lab_pin.sym} 3520 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 0 0 0 {name=NB w=8u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 -30 0 0 {name=l57 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 3730 0 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3770 30 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=PCR w=0.6u l=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 250 0 0 {name=l62 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 220 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=PL w=8u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 280 0 0 {name=l65 sig_type=std_logic lab=vlead}
C {lab_pin.sym} 230 250 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 270 220 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 250 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=NL w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l69 sig_type=std_logic lab=vlead}
C {lab_pin.sym} 480 250 0 0 {name=l70 sig_type=std_logic lab=vlead}
C {lab_pin.sym} 520 280 0 0 {name=l71 sig_type=std_logic lab=est}
C {lab_pin.sym} 520 250 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=PSU w=0.36u l=48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 280 0 0 {name=l73 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 730 250 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 220 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 250 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=RKA w=0.5u l=4800u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1000 220 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 280 0 0 {name=l78 sig_type=std_logic lab=itune}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=RKC w=0.5u l=133u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1250 220 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 280 0 0 {name=l80 sig_type=std_logic lab=vcl}
C {sg13g2_pr/npn13G2.sym} 1500 250 0 0 {name=QD Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l81 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1480 250 0 0 {name=l82 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 1520 280 0 0 {name=l83 sig_type=std_logic lab=xcl}
C {lab_pin.sym} 1520 250 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1750 250 0 0 {name=RCL w=0.5u l=41u b=0 m=1 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1750 220 0 0 {name=l85 sig_type=std_logic lab=xcl}
C {lab_pin.sym} 1750 280 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 250 0 0 {name=QCLE Nx=1 model=npn13G2 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 250 0 0 {name=l88 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 2020 280 0 0 {name=l89 sig_type=std_logic lab=est}
C {lab_pin.sym} 2020 250 0 0 {name=l90 sig_type=std_logic lab=vss}
