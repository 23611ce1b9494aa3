* npn_cell as the schematic writes it, for the extracted-cell cases
.subckt npn_cell c b e sub
XQ1 c b e sub npn13G2 Nx=4
.ends
