# Two npn13G2 groups as a cross-coupled quad (2-D common centroid), dummies all round.
hbt_array {
    name hbt_quad nx 1 ring sub dummies 1
    pattern {AB BA}
    pins {A {c cA b bA e eA} B {c cB b bB e eB} sub sub}
}
