v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 40 0 0 {name=p3 lab=itune}
C {iopin.sym} -400 60 0 0 {name=p4 lab=iin}
C {iopin.sym} -400 80 0 0 {name=p5 lab=iout}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vref}
C {iopin.sym} -400 120 0 0 {name=p7 lab=trim0}
C {iopin.sym} -400 140 0 0 {name=p8 lab=trim1}
C {iopin.sym} -400 160 0 0 {name=p9 lab=trim2}
C {iopin.sym} -400 180 0 0 {name=p10 lab=trim3}
C {iopin.sym} -400 200 0 0 {name=p11 lab=trim4}
C {iopin.sym} -400 220 0 0 {name=p12 lab=trim5}
C {iopin.sym} -400 240 0 0 {name=p13 lab=trim6}
C {logfilter_core.sym} 0 0 0 0 {name=Xcore m=1}
C {lab_pin.sym} -80 10 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 50 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 70 0 0 {name=l4 sig_type=std_logic lab=iin}
C {lab_pin.sym} -80 90 0 0 {name=l5 sig_type=std_logic lab=iout}
C {lab_pin.sym} -80 110 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 130 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -80 150 0 0 {name=l8 sig_type=std_logic lab=vcl}
C {lab_pin.sym} -80 170 0 0 {name=l9 sig_type=std_logic lab=vlead}
C {lab_pin.sym} -80 190 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} -80 210 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} -80 230 0 0 {name=l12 sig_type=std_logic lab=n3}
C {lab_pin.sym} -80 250 0 0 {name=l13 sig_type=std_logic lab=se}
C {lab_pin.sym} -80 270 0 0 {name=l14 sig_type=std_logic lab=m12}
C {lab_pin.sym} -80 290 0 0 {name=l15 sig_type=std_logic lab=m23}
C {lab_pin.sym} -80 310 0 0 {name=l16 sig_type=std_logic lab=mk3}
C {tune_bias.sym} 250 0 0 0 {name=Xtune m=1}
C {lab_pin.sym} 170 10 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 50 0 0 {name=l19 sig_type=std_logic lab=itune}
C {lab_pin.sym} 170 70 0 0 {name=l20 sig_type=std_logic lab=vref}
C {lab_pin.sym} 170 90 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 170 110 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 130 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 170 150 0 0 {name=l24 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 170 170 0 0 {name=l25 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 170 190 0 0 {name=l26 sig_type=std_logic lab=vlead}
C {out_trim.sym} 500 0 0 0 {name=XT m=1}
C {lab_pin.sym} 420 10 0 0 {name=l27 sig_type=std_logic lab=se}
C {lab_pin.sym} 420 30 0 0 {name=l28 sig_type=std_logic lab=n3}
C {lab_pin.sym} 420 50 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 70 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 90 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 110 0 0 {name=l32 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 420 130 0 0 {name=l33 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 420 150 0 0 {name=l34 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 420 190 0 0 {name=l36 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 420 210 0 0 {name=l37 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 420 230 0 0 {name=l38 sig_type=std_logic lab=trim6}
C {neg_mirror.sym} 750 0 0 0 {name=XN1 m=1}
C {lab_pin.sym} 670 10 0 0 {name=l39 sig_type=std_logic lab=m12}
C {lab_pin.sym} 670 30 0 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 670 50 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 70 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 90 0 0 {name=l43 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 670 110 0 0 {name=l44 sig_type=std_logic lab=vcn}
C {neg_mirror.sym} 1000 0 0 0 {name=XN2 m=1}
C {lab_pin.sym} 920 10 0 0 {name=l45 sig_type=std_logic lab=m23}
C {lab_pin.sym} 920 30 0 0 {name=l46 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 50 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 70 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 90 0 0 {name=l49 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 920 110 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {neg_mirror_k.sym} 1250 0 0 0 {name=XN3 m=1}
C {lab_pin.sym} 1170 10 0 0 {name=l51 sig_type=std_logic lab=mk3}
C {lab_pin.sym} 1170 30 0 0 {name=l52 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1170 50 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 90 0 0 {name=l55 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1170 110 0 0 {name=l56 sig_type=std_logic lab=vcn}
