* Composite checker case: the ports of composite (its arrays as in composite.dict.tcl).
.subckt composite qa_cA qa_bA qa_eA qa_cB qa_bB qa_eB qb_cA qb_bA qb_eA qb_cB qb_bB qb_eB
+ mn_din mn_dout vss mp_din mp_dout vdd sub
.ends composite
