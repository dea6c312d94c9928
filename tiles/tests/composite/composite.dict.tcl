# Composite checker case: its arrays
# Each entry: generator, dict, place of the array's origin in the top cell (um), and the
# array's ports that the top cell labels. The substrate rings reach two supplies (sub for the
# HBT arrays, vss for the NMOS mirror), the PMOS mirror's well ring a third (vdd).
set arrays {
    hbt_array {name composite_qa nx 1 ring sub dummies 1 pattern {ABBA}
               pins {A {c qa_cA b qa_bA e qa_eA} B {c qa_cB b qa_bB e qa_eB} sub sub}}
    {0 0} {qa_cA qa_bA qa_eA qa_cB qa_bB qa_eB sub}

    hbt_array {name composite_qb nx 1 ring sub dummies 1 pattern {AB BA}
               pins {A {c qb_cA b qb_bA e qb_eA} B {c qb_cB b qb_bB e qb_eB} sub sub}}
    {45 0} {qb_cA qb_bA qb_eA qb_cB qb_bB qb_eB}

    mirror {name composite_mn device sg13_lv_nmos w 1.0 l 0.5 fingers 2 rows 1 dummies 1
            ring sub groups {A 2 B 2} diode A pins {A mn_din B mn_dout s vss}}
    {80 0} {mn_din mn_dout vss}

    mirror {name composite_mp device sg13_lv_pmos w 1.0 l 0.5 fingers 2 rows 1 dummies 1
            ring well groups {A 2 B 2} diode A pins {A mp_din B mp_dout s vdd}}
    {100 0} {mp_din mp_dout vdd}
}
