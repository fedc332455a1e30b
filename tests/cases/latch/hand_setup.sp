* Second simulation of one setup entry of DHLx1 on BSIM-CMG, measured by ngspice's own .meas.
* The latch is transparent from the start and closes as CLK falls; D falls ${offset} before the 50% point
* of that fall. Both ramps are 10 ps (10-90%), 12.5 ps from rail to rail. The output load is ${load}.
.include ${card}
.include ${netlist}
.temp 25
.options klu
Xdut VSS VDD CLK D Q DHLx1_ASAP7_75t_R
VVSS VSS 0 0
VVDD VDD 0 0.7
* CLK: high from the start, falls from 600 ps (50% at 606.25 ps).
VCLK CLK 0 pwl(0 0.7 600p 0.7 612.5p 0)
* D: high from the start, so Q starts at 1; 50% point at 606.25 ps - offset.
VD D 0 pwl(0 0.7 ${d_start} 0.7 ${d_end} 0)
CLOAD Q 0 ${load}
.control
tran 1p 1200p 0 1p
meas tran tdq trig v(d) val=0.35 fall=1 targ v(q) val=0.35 fall=1
meas tran qend find v(q) at=1190p
.endc
.end
