* hbt_pair: groups A and B of two npn13G2 each (row ABBA), one dummy at each row end.
.subckt hbt_pair cA bA eA cB bB eB sub
XA1 cA bA eA sub npn13G2 Nx=1
XA2 cA bA eA sub npn13G2 Nx=1
XB1 cB bB eB sub npn13G2 Nx=1
XB2 cB bB eB sub npn13G2 Nx=1
XD1 sub sub sub sub npn13G2 Nx=1
XD2 sub sub sub sub npn13G2 Nx=1
.ends hbt_pair
