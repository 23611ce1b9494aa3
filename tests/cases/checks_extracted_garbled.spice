* npn_cell in the form signoff extract writes it, cut off in its middle
.subckt npn_cell c b e sub
XQ1 c b e sub npn13g2 nx=4
Cw0 b c 6.736e-17
Cw1 b e
