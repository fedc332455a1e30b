.subckt PM_TWONETx1%A vss 3 1 2
c1 1 vss 0.1f $X=0.081 $Y=0.135
c2 2 vss 0.2f $X=0.081 $Y=0.054
r1 1 2 10.4 $w=1.765e-08 $layer=LIG $thickness=5.2e-08 $X=0.081 $Y=0.135
+ $X2=0.081 $Y2=0.054
r2 2 3 5.2 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
.ends
.subckt PM_TWONETx1%Y vss 4 5 6 7 1
c1 1 vss 0.05f $X=0.135 $Y=0.027
c2 5 vss 0.15f $X=0.135 $Y=0.216
r1 4 1 0.5
r2 5 1 3.1
r3 6 1 3.1
r4 7 1 3.1
.ends
.subckt PM_TWONETx1%VDD vss 3 1 2
c1 1 vss 0.9f $X=0.071 $Y=0.216
r1 1 2 1.0
r2 2 3 1.0
.ends
.subckt TWONETx1 VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g N_M1_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.162
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 $X=0.125 $Y=0.027
x_PM_TWONETx1%A vss A N_M0_g N_M1_g PM_TWONETx1%A
x_PM_TWONETx1%Y vss Y N_M0_d N_M1_d N_M2_d
+ N_M2_g PM_TWONETx1%Y
x_PM_TWONETx1%VDD vss VDD N_M1_s N_VDD_2 PM_TWONETx1%VDD
cc_1 N_M0_g N_M2_d 0.01f $X=0.081 $Y=0.135
cc_2 Y N_VDD_2 0.02f $X=0.135 $Y=0.216
.ends
