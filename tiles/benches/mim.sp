mim bench: capacitance ratio of mim_array's groups A and B at 10 MHz
* Ports of mim_array: topA topB bot vss. Two copies of the cell: in X1 group A is driven (1 V
* ac) with B held at ground, in X2 the reverse; bottom plate and ring at ground in both. Each
* group's capacitance is the imaginary part of its source's current over 2 pi f.
X1 a1 0 0 0 mim_array
X2 0 b2 0 0 mim_array
Va a1 0 dc 0 ac 1
Vb b2 0 dc 0 ac 1
.control
ac lin 1 10meg 10meg
let ca = abs(imag(i(va))) / (2 * pi * 10e6)
let cb = abs(imag(i(vb))) / (2 * pi * 10e6)
let ca_pf = ca * 1e12
let cb_pf = cb * 1e12
let err = abs(ca / cb - 1) * 100
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"
echo "ratio_err_abs_pct = $&err"
.endc
.end
