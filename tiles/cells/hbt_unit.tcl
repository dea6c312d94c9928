# One npn13G2 (Nx = 1), its substrate tie contacted all round, terminals labelled.
hbt_unit {
    name hbt_unit nx 1 ring sub
    pins {c c b b e e sub sub}
}
