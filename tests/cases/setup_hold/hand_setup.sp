* Second simulation of one setup entry of DFFHQNx1 on BSIM-CMG, measured by ngspice's own .meas.
* D rises ${offset} before the 50% point of the judged CLK rise; both ramps are 10 ps (10-90%),
* 12.5 ps from rail to rail. The output load is 0.72 fF.
.include ${card}
.include ${netlist}
.temp 25
.options klu
Xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVSS VSS 0 0
VVDD VDD 0 0.7
* CLK: rises at 50 ps (loads D = 0, so QN = 1), falls at 200 ps, rises again from 600 ps (50% at 606.25 ps).
VCLK CLK 0 pwl(0 0 50p 0 62.5p 0.7 200p 0.7 212.5p 0 600p 0 612.5p 0.7)
* D: 50% point at 606.25 ps - offset.
VD D 0 pwl(0 0 ${d_start} 0 ${d_end} 0.7)
CLOAD QN 0 0.72f
.control
tran 1p 1400p 0 1p
meas tran tclk when v(clk)=0.35 rise=2
meas tran tqn when v(qn)=0.35 fall=last
meas tran qend find v(qn) at=1390p
print tqn-tclk
.endc
.end
