# The reference's core: one npn13G2 (A) at the centre of eight (B), 1:8 common centroid,
# dummies all round.
hbt_array {
    name hbt_ratio8 nx 1 ring sub dummies 1
    pattern {BBB BAB BBB}
    pins {A {c cA b bA e eA} B {c cB b bB e eB} sub sub}
}
