* npn13G2 laid out as in the kit's HBT mismatch card, with placeholder values
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1
+sw_nqs=0
+mm_ok=1

.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea

.model npn13G2_NX_vbic npn
+ level = 9
+ cbeo = '1.0e-15*(Nx*0.25)'
+ cje = '1.0e-15*(Nx*0.25)'
+ pe = 0.9
+ cbco = '1.0e-15*(Nx*0.25)'
+ cjc = '1.0e-15*(Nx*0.25)'
+ cjep = '1.0e-15*(Nx*0.25)'
+ cjcp = '1.0e-15*(Nx*0.25)'
+ is = '1.0e-15*(Nx*0.25)'
+ nf = 0.9
+ ibei = '1.0e-15*(Nx*0.25)'
+ iben = '1.0e-15*(Nx*0.25)'
+ ikf = '1.0e-15*(Nx*0.25)'
+ ibci = '1.0e-15*(Nx*0.25)'
+ ibcn = '1.0e-15*(Nx*0.25)'
+ ikr = '1.0e-15*(Nx*0.25)'
+ isp = '1.0e-15*(Nx*0.25)'
+ ibcip = '1.0e-15*(Nx*0.25)'
+ ibcnp = '1.0e-15*(Nx*0.25)'
+ ikp = '1.0e-15*(Nx*0.25)'
+ ibeip = '1.0e-15*(Nx*0.25)'
+ ibenp = '1.0e-15*(Nx*0.25)'
+ re = '2.0*(4/Nx)'
+ rcx = '2.0*(4/Nx)'
+ rci = '2.0*(4/Nx)'
+ qco = '1.0e-15*(Nx*0.25)'
+ rbx = '2.0*(4/Nx)'
+ rbi = '2.0*(4/Nx)'
+ rbp = '2.0*(4/Nx)'
+ rs = '2.0*(4/Nx)'
+ tf = '1.0e-15*(Nx*0.25)'
+ itf = '1.0e-15*(Nx*0.25)'

Rsub s1 bn R = '300+100*Nx'
Rt t 0 R = 1e9
.ends npn13G2

.subckt npn13G2l c b e bn
.param qarea='agauss(1, 0.1, 1)'
Qnpn13G2l c b e s1 t npn13G2l_NX_vbic m=1 area=qarea
.ends npn13G2l
