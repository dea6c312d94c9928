* out_trim: output level shift trim, 7 bits
* Bit k switches 2^k unit cells (1.25/8 um, I_t / 512 by W/L) of the output level shift's
* bias into se, and as many into nd, whose NMOS mirror takes the same current back out of
* the last state node (ns), so the trim leaves that node's balance alone (DR-1). Only cells
* of one geometry are ratioed: the narrow PMOS carry about 13 % more than W/L gives against
* bias_src, which moves the code that the benches find and not the step.
* A low bit ties its cells' gates to vdd. The return mirror is twice as long as the cells
* because its diode's drain sits at one Vgs and its copy's at the state node: at 8 um the
* difference returned up to 0.4 % of I_t more than it took.
.subckt out_trim se ns vdd vss vbp trim0 trim1 trim2 trim3 trim4 trim5 trim6
* bit 0
XI0P tb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI0N tb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS0 gp0 tb0 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU0 gp0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA0 se gp0 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=1
XB0 nd gp0 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=1
* bit 1
XI1P tb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI1N tb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS1 gp1 tb1 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU1 gp1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA1 se gp1 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=2
XB1 nd gp1 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=2
* bit 2
XI2P tb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI2N tb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS2 gp2 tb2 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU2 gp2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA2 se gp2 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=4
XB2 nd gp2 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=4
* bit 3
XI3P tb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI3N tb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS3 gp3 tb3 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU3 gp3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA3 se gp3 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=8
XB3 nd gp3 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=8
* bit 4
XI4P tb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI4N tb4 trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS4 gp4 tb4 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU4 gp4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA4 se gp4 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=16
XB4 nd gp4 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=16
* bit 5
XI5P tb5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI5N tb5 trim5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS5 gp5 tb5 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU5 gp5 trim5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA5 se gp5 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=32
XB5 nd gp5 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=32
* bit 6
XI6P tb6 trim6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XI6N tb6 trim6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XS6 gp6 tb6 vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XU6 gp6 trim6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA6 se gp6 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=64
XB6 nd gp6 vdd vdd sg13_lv_pmos w=1.25u l=8u ng=1 m=64
* return mirror
XD nd nd vss vss sg13_lv_nmos w=1.25u l=16u ng=1 m=127
XR ns nd vss vss sg13_lv_nmos w=1.25u l=16u ng=1 m=127
.ends out_trim
