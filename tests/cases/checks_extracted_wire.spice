* npn_cell as signoff extract wrote it for the layout with a 0.7 x 5 um base wire
.subckt npn_cell c b e sub
XQ1 c b e sub npn13g2 nx=4
Cw0 b c 6.736e-17
Cw1 b e 5.9496e-16
Cw2 b sub 8.7749e-16
Cw3 c e 6.0069e-16
Cw4 c sub 9.7121e-16
Cw5 e sub 1.15725e-15
.ends npn_cell
