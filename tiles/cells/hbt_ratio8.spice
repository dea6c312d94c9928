* hbt_ratio8: group A (one npn13G2) at the centre of group B (eight), sixteen dummies around them.
.subckt hbt_ratio8 cA bA eA cB bB eB sub
XA1 cA bA eA sub npn13G2 Nx=1
XB1 cB bB eB sub npn13G2 Nx=1
XB2 cB bB eB sub npn13G2 Nx=1
XB3 cB bB eB sub npn13G2 Nx=1
XB4 cB bB eB sub npn13G2 Nx=1
XB5 cB bB eB sub npn13G2 Nx=1
XB6 cB bB eB sub npn13G2 Nx=1
XB7 cB bB eB sub npn13G2 Nx=1
XB8 cB bB eB sub npn13G2 Nx=1
XD1 sub sub sub sub npn13G2 Nx=1
XD2 sub sub sub sub npn13G2 Nx=1
XD3 sub sub sub sub npn13G2 Nx=1
XD4 sub sub sub sub npn13G2 Nx=1
XD5 sub sub sub sub npn13G2 Nx=1
XD6 sub sub sub sub npn13G2 Nx=1
XD7 sub sub sub sub npn13G2 Nx=1
XD8 sub sub sub sub npn13G2 Nx=1
XD9 sub sub sub sub npn13G2 Nx=1
XD10 sub sub sub sub npn13G2 Nx=1
XD11 sub sub sub sub npn13G2 Nx=1
XD12 sub sub sub sub npn13G2 Nx=1
XD13 sub sub sub sub npn13G2 Nx=1
XD14 sub sub sub sub npn13G2 Nx=1
XD15 sub sub sub sub npn13G2 Nx=1
XD16 sub sub sub sub npn13G2 Nx=1
.ends hbt_ratio8
