nmirror bench: output over input current of mirror_lvn at 50 uA, equal drain voltages
* Ports of mirror_lvn: din dout vss. 50 uA into the diode (din); an ideal follower (Ef) holds
* the output drain at the diode's voltage through a 0 V sense source (Vs), whose current is
* the output current.
Xdut din dout 0 mirror_lvn
Iin 0 din dc 50u
Ef df 0 din 0 1
Vs df dout dc 0
.control
op
let iout = abs(i(vs))
let err = abs(iout / 50e-6 - 1) * 100
let iout_ua = iout * 1e6
let vd_v = v(din)
echo "iout_ua = $&iout_ua"
echo "vd_v = $&vd_v"
echo "ratio_err_abs_pct = $&err"
.endc
.end
