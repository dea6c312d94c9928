quad bench: Vbe(A) - Vbe(B) of hbt_quad at 10 uA per unit, each group diode-connected
* Ports of hbt_quad: cA bA eA cB bB eB sub. Two units per group: 20 uA into each group's
* collector-base node; emitters and substrate at ground, sensed at the cell's ports.
Xdut cA cA 0 cB cB 0 0 hbt_quad
IA 0 cA dc 20u
IB 0 cB dc 20u
.control
op
let dvbe = abs(v(cA) - v(cB)) * 1e6
echo "dvbe_abs_uv = $&dvbe"
.endc
.end
