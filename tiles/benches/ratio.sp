ratio bench: dVbe of hbt_ratio8 against the same nine kit devices wired ideally
* Ports of hbt_ratio8: cA bA eA cB bB eB sub. A is one unit, B eight; 10 uA into each
* group's collector-base node. Beside the cell, nine kit npn13G2 wired ideally (one against
* eight in parallel) carry the same currents: their ideality and resistances cancel in the
* difference, so what remains is the cell's wiring.
Xdut cA cA 0 cB cB 0 0 hbt_ratio8
IA 0 cA dc 10u
IB 0 cB dc 10u
XRA rA rA 0 0 npn13G2 Nx=1
XRB1 rB rB 0 0 npn13G2 Nx=1
XRB2 rB rB 0 0 npn13G2 Nx=1
XRB3 rB rB 0 0 npn13G2 Nx=1
XRB4 rB rB 0 0 npn13G2 Nx=1
XRB5 rB rB 0 0 npn13G2 Nx=1
XRB6 rB rB 0 0 npn13G2 Nx=1
XRB7 rB rB 0 0 npn13G2 Nx=1
XRB8 rB rB 0 0 npn13G2 Nx=1
IRA 0 rA dc 10u
IRB 0 rB dc 10u
.control
op
let dvbe_cell = v(cA) - v(cB)
let dvbe_ideal = v(rA) - v(rB)
let err = abs(dvbe_cell - dvbe_ideal) * 1e6
let cell_mv = dvbe_cell * 1e3
echo "dvbe_cell_mv = $&cell_mv"
echo "dvbe_err_abs_uv = $&err"
.endc
.end
