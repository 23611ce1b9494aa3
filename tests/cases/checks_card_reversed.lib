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

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1

.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ cje = '8.00E-15*(Nx*0.25)**0.975*vbic_cje'
+ is = '5.00E-17*(Nx*0.25)*vbic_is'
+ nf = 1.02
+ re = '8.00E+00*(4/Nx)**1*vbic_re'
+ rbx = '1.00E+01*(4/Nx)**0.95*vbic_rbx'
+ rbi = '2.00E+01*(4/Nx)**0.95*vbic_rbx'
+ tf = '2.00E-13*vbic_tf*((temper+273)/300)**0.7'
.ends npn13G2
