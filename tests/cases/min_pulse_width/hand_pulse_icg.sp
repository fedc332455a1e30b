* Second simulation of one ICGx3 high pulse width bench on BSIM-CMG, measured by ngspice's own .meas.
* ENA is held at 0.7 V and SE at 0 V, and CLK is low until its one pulse rises from 300 ps. Its edges are
* the lines of 10 ps ramps (10-90%, 12.5 ps from rail to rail) whose 50% points lie ${width} apart, so the
* falling line reaches 0 V at ${fall_end} s. Where the lines overlap, the B source's min() makes the pulse
* their triangle. The GCLK load is 0.72 fF.
.include ${card}
.include ${netlist}
.temp 25
.options klu
Xdut VSS VDD ENA SE CLK GCLK ICGx3_ASAP7_75t_R
VVSS VSS 0 0
VVDD VDD 0 0.7
VENA ENA 0 0.7
VSE SE 0 0
BCLK CLK 0 V = 0.7 * max(0, min(min(1, (time - 300e-12) / 12.5e-12), (${fall_end} - time) / 12.5e-12))
CLOAD GCLK 0 0.72f
.control
tran 1p 1000p 0 1p
meas tran tclk when v(clk)=0.35 rise=1
meas tran tgclk when v(gclk)=0.35 rise=1
meas tran gstart find v(gclk) at=295p
* GCLK lags CLK, so its peak is sought until 100 ps after the pulse has ended
meas tran gpeak max v(gclk) from=300p to=${peak_end}
meas tran gend find v(gclk) at=990p
print tgclk-tclk
.endc
.end
