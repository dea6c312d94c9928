v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=se}
C {iopin.sym} -400 20 0 0 {name=p2 lab=ns}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 100 0 0 {name=p6 lab=trim0}
C {iopin.sym} -400 120 0 0 {name=p7 lab=trim1}
C {iopin.sym} -400 140 0 0 {name=p8 lab=trim2}
C {iopin.sym} -400 160 0 0 {name=p9 lab=trim3}
C {iopin.sym} -400 180 0 0 {name=p10 lab=trim4}
C {iopin.sym} -400 200 0 0 {name=p11 lab=trim5}
C {iopin.sym} -400 220 0 0 {name=p12 lab=trim6}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=I0P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=I0N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 270 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=S0 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 520 -30 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=U0 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l13 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 730 0 0 0 {name=l14 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 770 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=A0 w=1.25u l=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=se}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=B0 w=1.25u l=16u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 30 0 0 {name=l21 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1230 0 0 0 {name=l22 sig_type=std_logic lab=gp0}
C {lab_pin.sym} 1270 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=I1P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l25 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1480 0 0 0 {name=l26 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=I1N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l29 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1730 0 0 0 {name=l30 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1770 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=S1 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l33 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1980 0 0 0 {name=l34 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2020 -30 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 0 {name=U1 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 30 0 0 {name=l37 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2230 0 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2270 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=A1 w=1.25u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l41 sig_type=std_logic lab=se}
C {lab_pin.sym} 2480 0 0 0 {name=l42 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2520 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 0 0 0 {name=B1 w=1.25u l=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 30 0 0 {name=l45 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2730 0 0 0 {name=l46 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2770 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=I2P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l49 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2980 0 0 0 {name=l50 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3020 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 0 0 0 {name=I2N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3270 -30 0 0 {name=l53 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3230 0 0 0 {name=l54 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3270 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3270 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=S2 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l57 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3480 0 0 0 {name=l58 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3520 -30 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3520 0 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 0 0 0 {name=U2 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 30 0 0 {name=l61 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3730 0 0 0 {name=l62 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3770 -30 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3770 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=A2 w=1.25u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l65 sig_type=std_logic lab=se}
C {lab_pin.sym} -20 250 0 0 {name=l66 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 20 220 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=B2 w=1.25u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 280 0 0 {name=l69 sig_type=std_logic lab=nd}
C {lab_pin.sym} 230 250 0 0 {name=l70 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 270 220 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 250 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=I3P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 280 0 0 {name=l73 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 480 250 0 0 {name=l74 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 520 220 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 250 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=I3N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 220 0 0 {name=l77 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 730 250 0 0 {name=l78 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 770 280 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 250 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=S3 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l81 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 980 250 0 0 {name=l82 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1020 220 0 0 {name=l83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 250 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 250 0 0 {name=U3 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 280 0 0 {name=l85 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1230 250 0 0 {name=l86 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1270 220 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 250 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=A3 w=2.67u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l89 sig_type=std_logic lab=se}
C {lab_pin.sym} 1480 250 0 0 {name=l90 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1520 220 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 250 0 0 {name=B3 w=2.67u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 280 0 0 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1730 250 0 0 {name=l94 sig_type=std_logic lab=gp3}
C {lab_pin.sym} 1770 220 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 250 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=I4P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 280 0 0 {name=l97 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 1980 250 0 0 {name=l98 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2020 220 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 250 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 250 0 0 {name=I4N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 220 0 0 {name=l101 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 2230 250 0 0 {name=l102 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2270 280 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 250 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 250 0 0 {name=S4 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 280 0 0 {name=l105 sig_type=std_logic lab=gp4}
C {lab_pin.sym} 2480 250 0 0 {name=l106 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 2520 220 0 0 {name=l107 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2520 250 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 250 0 0 {name=U4 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 280 0 0 {name=l109 sig_type=std_logic lab=gp4}
C {lab_pin.sym} 2730 250 0 0 {name=l110 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2770 220 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 250 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 250 0 0 {name=A4 w=5.57u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 280 0 0 {name=l113 sig_type=std_logic lab=se}
C {lab_pin.sym} 2980 250 0 0 {name=l114 sig_type=std_logic lab=gp4}
C {lab_pin.sym} 3020 220 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 250 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 250 0 0 {name=B4 w=5.57u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3270 280 0 0 {name=l117 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3230 250 0 0 {name=l118 sig_type=std_logic lab=gp4}
C {lab_pin.sym} 3270 220 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3270 250 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 250 0 0 {name=I5P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 280 0 0 {name=l121 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 3480 250 0 0 {name=l122 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3520 220 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 250 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 250 0 0 {name=I5N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 220 0 0 {name=l125 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 3730 250 0 0 {name=l126 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 3770 280 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3770 250 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=S5 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l129 sig_type=std_logic lab=gp5}
C {lab_pin.sym} -20 500 0 0 {name=l130 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 20 470 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 500 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 500 0 0 {name=U5 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 530 0 0 {name=l133 sig_type=std_logic lab=gp5}
C {lab_pin.sym} 230 500 0 0 {name=l134 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 270 470 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 500 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=A5 w=11.445u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l137 sig_type=std_logic lab=se}
C {lab_pin.sym} 480 500 0 0 {name=l138 sig_type=std_logic lab=gp5}
C {lab_pin.sym} 520 470 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 500 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 500 0 0 {name=B5 w=11.445u l=8u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 530 0 0 {name=l141 sig_type=std_logic lab=nd}
C {lab_pin.sym} 730 500 0 0 {name=l142 sig_type=std_logic lab=gp5}
C {lab_pin.sym} 770 470 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 500 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=I6P w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l145 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 980 500 0 0 {name=l146 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1020 470 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 500 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=I6N w=0.36u l=0.625u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 470 0 0 {name=l149 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 1230 500 0 0 {name=l150 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1270 530 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 500 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=S6 w=0.5u l=0.26u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=l153 sig_type=std_logic lab=gp6}
C {lab_pin.sym} 1480 500 0 0 {name=l154 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 1520 470 0 0 {name=l155 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 500 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 500 0 0 {name=U6 w=0.36u l=0.31u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 530 0 0 {name=l157 sig_type=std_logic lab=gp6}
C {lab_pin.sym} 1730 500 0 0 {name=l158 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 1770 470 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 500 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=A6 w=11.445u l=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l161 sig_type=std_logic lab=se}
C {lab_pin.sym} 1980 500 0 0 {name=l162 sig_type=std_logic lab=gp6}
C {lab_pin.sym} 2020 470 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 500 0 0 {name=B6 w=11.445u l=8u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 530 0 0 {name=l165 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2230 500 0 0 {name=l166 sig_type=std_logic lab=gp6}
C {lab_pin.sym} 2270 470 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 500 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 500 0 0 {name=D w=16u l=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l169 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2480 500 0 0 {name=l170 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2520 530 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 500 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 500 0 0 {name=R w=16u l=16u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 470 0 0 {name=l173 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2730 500 0 0 {name=l174 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2770 530 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 500 0 0 {name=l176 sig_type=std_logic lab=vss}
