rppd bench: resistance ratio of rppd_string's groups A and B at 10 uA
* Ports of rppd_string: a1 a2 b1 b2 vss. 10 uA into each group's first port, its second port
* and the ring at ground; each group's resistance is its first port's voltage over 10 uA.
Xdut a1 0 b1 0 0 rppd_string
Ia 0 a1 dc 10u
Ib 0 b1 dc 10u
.control
op
let ra = v(a1) / 10e-6
let rb = v(b1) / 10e-6
let ra_kohm = ra / 1e3
let rb_kohm = rb / 1e3
let err = abs(ra / rb - 1) * 100
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"
echo "ratio_err_abs_pct = $&err"
.endc
.end
