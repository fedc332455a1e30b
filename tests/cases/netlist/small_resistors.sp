.subckt PM_INVx1%A vss 4 3 1 2
c1 1 vss 0.0192f $X=0.081 $Y=0.135
r1 1 2 1e-05 $l=2e-09 $X=0.054 $Y=0.216
+ $X2=0.056 $Y2=0.216
r2 2 3 1 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1
r3 2 4 0.001 $w=2.1e-08
r4 3  4   0.999m $w=2.1e-08
r5 1 4 0.5m
.ends
.subckt INVx1 VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.162
x_PM_INVx1%A vss A N_M0_g N_M1_g N_A_2 PM_INVx1%A
.ends
