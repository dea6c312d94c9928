* out_trim: output level shift trim, 7 bits
* Bit k switches 2^k steps of I_t / 512 by W/L (one step is 1.25/8 um) of the output level
* shift's bias into se, and as many into nd, whose NMOS mirror takes the same current back out
* of the last state node (ns), so the trim leaves that node's balance alone (DR-1). The narrow
* steps carry about 13 % more than W/L gives against bias_src, which moves the code that the
* benches find and not the step.
* A bit is a few fingers at L 8 um (bit 0 two fingers at L 16 um). The kit's lv PMOS carries
* less current per um in wide fingers, so bits 0 to 2 keep the 1.25 um width and count, and
* bits 3 to 6 take wider fingers whose widths were set in the kit's models for binary steps at
* tt 27 C (bits 5 and 6 share one width). Their steps then stay within 4 % of binary at the
* corners and the code stays monotonic.
* A low bit ties its fingers' gates to vdd. The switches and the inverter are drawn as two
* fingers each, their W/L that of a 0.5, 0.3 or 0.15/0.13 um device.
* The return mirror is twice as long as the fingers because its diode's drain sits at one Vgs
* and its copy's at the state node: at 8 um the difference returned up to 0.4 % of I_t more
* than it took. Its 16 um fingers carry more per um than narrow ones; 64 um of width keeps what
* it returns within 0.25 % of I_t of what se takes at every code.
.subckt out_trim se ns vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 trim6
* bit 0
XI0P tb0 trim0 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI0N tb0 trim0 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS0 gp0 tb0 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU0 gp0 trim0 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA0 se gp0 vdd vdd sg13_lv_pmos w=1.25u l=16u ng=1 m=2
XB0 nd gp0 vdd vdd sg13_lv_pmos w=1.25u l=16u ng=1 m=2
* bit 1
XI1P tb1 trim1 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI1N tb1 trim1 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS1 gp1 tb1 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU1 gp1 trim1 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA1 se gp1 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=2
XB1 nd gp1 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=2
* bit 2
XI2P tb2 trim2 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI2N tb2 trim2 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS2 gp2 tb2 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU2 gp2 trim2 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA2 se gp2 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=4
XB2 nd gp2 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=4
* bit 3
XI3P tb3 trim3 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI3N tb3 trim3 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS3 gp3 tb3 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU3 gp3 trim3 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA3 se gp3 vdd vdd sg13_lv_pmos w=2.67u l=8u ng=1 m=4
XB3 nd gp3 vdd vdd sg13_lv_pmos w=2.67u l=8u ng=1 m=4
* bit 4
XI4P tb4 trim4 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI4N tb4 trim4 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS4 gp4 tb4 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU4 gp4 trim4 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA4 se gp4 vdd vdd sg13_lv_pmos w=5.57u l=8u ng=1 m=4
XB4 nd gp4 vdd vdd sg13_lv_pmos w=5.57u l=8u ng=1 m=4
* bit 5
XI5P tb5 trim5 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI5N tb5 trim5 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS5 gp5 tb5 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU5 gp5 trim5 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA5 se gp5 vdd vdd sg13_lv_pmos w=11.445u l=8u ng=1 m=4
XB5 nd gp5 vdd vdd sg13_lv_pmos w=11.445u l=8u ng=1 m=4
* bit 6
XI6P tb6 trim6 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XI6N tb6 trim6 vss vss sg13_lv_nmos w=0.36u l=0.625u ng=1 m=2
XS6 gp6 tb6 vbp vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 m=2
XU6 gp6 trim6 vdd vdd sg13_lv_pmos w=0.36u l=0.31u ng=1 m=2
XA6 se gp6 vdd vdd sg13_lv_pmos w=11.445u l=8u ng=1 m=8
XB6 nd gp6 vdd vdd sg13_lv_pmos w=11.445u l=8u ng=1 m=8
* return mirror
XD nd nd vss vss sg13_lv_nmos w=16u l=16u ng=1 m=4
XR ns nd vss vss sg13_lv_nmos w=16u l=16u ng=1 m=4
.ends out_trim
