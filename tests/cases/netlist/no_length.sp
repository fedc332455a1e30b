.subckt PM_SHORTLESSINVx1%A vss 4 3 1 2
c1 1 vss 0.0192f $X=0.081 $Y=0.135
r1 1 2 10.4265 $w=1.765e-08 $layer=LIG $thickness=5.2e-08 $X=0.081 $Y=0.135
+ $X2=0.081 $Y2=0.135
r2 2 3 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
r3 2 4 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
.ends
.subckt SHORTLESSINVx1 VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_SHORTLESSINVx1%A vss A N_M0_g N_M1_g N_A_2 PM_SHORTLESSINVx1%A
cc_1 N_A_2 Y 0.0031f $X=0.081 $Y=0.135
.ends
