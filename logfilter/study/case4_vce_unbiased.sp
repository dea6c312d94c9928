case 4: an injector with its state and shifted nodes unbiased (itune = 0, no keep-alive)
.lib cornerHBT.lib hbt_typ
.param rail=1.5
VDD vdd 0 {rail}
* base on a shifted node that has lost its bias: pulled to ground by its off sink (1 Gohm)
Rb sh 0 1G
* state node: only its capacitor's leakage to ground (1 Gohm)
Re st 0 1G
XQ vdd sh st 0 npn13G2 Nx=1
.control
* run once at the bench rail and once at the +5 % rail
op
let vce = v(vdd) - v(st)
echo "vce_1v5_v = $&vce"
alterparam rail=1.575
reset
op
let vce = v(vdd) - v(st)
echo "vce_1v575_v = $&vce"
.endc
.end
