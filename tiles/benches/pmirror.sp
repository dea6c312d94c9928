pmirror bench: output over input current of mirror_lvp at 50 uA, equal drain voltages
* Ports of mirror_lvp: din dout vdd. 50 uA drawn from the diode (din) to ground; an ideal
* follower (Ef) holds the output drain at the diode's voltage through a 0 V sense source (Vs),
* whose current is the output current.
Xdut din dout vdd mirror_lvp
Vdd vdd 0 dc {vdd}
Iin din 0 dc 50u
Ef df 0 din 0 1
Vs df dout dc 0
.control
op
let iout = abs(i(vs))
let err = abs(iout / 50e-6 - 1) * 100
let iout_ua = iout * 1e6
let vsd_v = v(vdd) - v(din)
echo "iout_ua = $&iout_ua"
echo "vsd_v = $&vsd_v"
echo "ratio_err_abs_pct = $&err"
.endc
.end
