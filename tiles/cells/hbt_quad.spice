* hbt_quad: groups A and B of two npn13G2 each (quad AB/BA), twelve dummies around them.
.subckt hbt_quad cA bA eA cB bB eB sub
XA1 cA bA eA sub npn13G2 Nx=1
XA2 cA bA eA sub npn13G2 Nx=1
XB1 cB bB eB sub npn13G2 Nx=1
XB2 cB bB eB sub npn13G2 Nx=1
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
.ends hbt_quad
