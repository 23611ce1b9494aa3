.subckt npn13G2l c b e bn
.param Nx=1 dtemp=0

Qnpn13G2l c b e s1 t npn13G2l_NX_vbic dtemp=dtemp m=1

.model npn13G2l_NX_vbic npn
+ level = 9
+ nf = 1.05
+ re = '3.00E+00*(4/Nx)**1*vbic_re'
+ rbx = '5.00E+01*(4/Nx)**0.95*vbic_rbx'
+ rbi = '9.00E+01*(4/Nx)**0.95*vbic_rbx'
.ends npn13G2l
