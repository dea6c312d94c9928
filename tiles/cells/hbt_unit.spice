* hbt_unit: one npn13G2, Nx = 1; sub is its substrate tie.
.subckt hbt_unit c b e sub
XQ1 c b e sub npn13G2 Nx=1
.ends hbt_unit
