* Made-up cells in the layout of the kit's extracted netlist

.subckt PM_ZULUINVx1%A vss 3 1
r1 3 1 10
.ends

.subckt PM_ZULUINVx1%Y vss 4 2 1
r1 4 1 10
r2 2 1 10
.ends

.subckt ZULUINVx1 VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_ZULUINVx1%A vss A N_M0_g PM_ZULUINVx1%A
x_PM_ZULUINVx1%Y vss Y N_M0_d
+ N_M1_d PM_ZULUINVx1%Y
.ends

.subckt ZULUBUFx1 VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
x_PM_ZULUBUFx1%Y vss Y N_M0_d
+ PM_ZULUBUFx1%Y
.ends
