# Two npn13G2 groups in one row, common centroid ABBA, one dummy at each end.
hbt_array {
    name hbt_pair nx 1 ring sub dummies 1
    pattern {ABBA}
    pins {A {c cA b bA e eA} B {c cB b bB e eB} sub sub}
}
