* Second simulation of one minimum pulse width bench of DFFHQNx1 on BSIM-CMG, measured by ngspice's own .meas.
* A sharp CLK pulse at 50 ps loads D = ${d_old} V, D moves to ${d_new} V from 350 ps while CLK is low, and the
* judged high pulse rises from 500 ps. Its edges are the lines of 10 ps ramps (10-90%, 12.5 ps from rail to
* rail) whose 50% points lie ${width} apart, so the falling line reaches 0 V at ${fall_end} s. Where the lines
* overlap, the B source's min() makes the pulse their triangle. The output load is 0.72 fF.
.include ${card}
.include ${netlist}
.temp 25
.options klu
Xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVSS VSS 0 0
VVDD VDD 0 0.7
* CLK: the loading pulse in series with the judged one
VLOADING CLK JUDGED pwl(0 0 50p 0 62.5p 0.7 200p 0.7 212.5p 0)
BJUDGED JUDGED 0 V = 0.7 * max(0, min(min(1, (time - 500e-12) / 12.5e-12), (${fall_end} - time) / 12.5e-12))
VD D 0 pwl(0 ${d_old} 350p ${d_old} 362.5p ${d_new})
CLOAD QN 0 0.72f
.control
tran 1p 1000p 0 1p
meas tran tclk when v(clk)=0.35 rise=2
meas tran tqn when v(qn)=0.35 ${out_edge}=last
meas tran qstart find v(qn) at=495p
meas tran qend find v(qn) at=990p
print tqn-tclk
.endc
.end
