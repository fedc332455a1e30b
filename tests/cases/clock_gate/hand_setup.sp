* Second simulation of one ENA setup entry of ICGx3 on BSIM-CMG, measured by ngspice's own .meas.
* ENA rises ${offset} before the 50% point of the judged CLK rise with SE low; both ramps are 10 ps (10-90%),
* 12.5 ps from rail to rail. The output load is 0.72 fF.
.include ${card}
.include ${netlist}
.temp 25
.options klu
Xdut VSS VDD ENA SE CLK GCLK ICGx3_ASAP7_75t_R
VVSS VSS 0 0
VVDD VDD 0 0.7
VSE SE 0 0
* CLK: low from the start (the latch transparent, IQ = 0), rises from 600 ps (50% at 606.25 ps), falls from
* 1000 ps.
VCLK CLK 0 pwl(0 0 600p 0 612.5p 0.7 1000p 0.7 1012.5p 0)
* ENA: 50% point at 606.25 ps - offset.
VENA ENA 0 pwl(0 0 ${ena_start} 0 ${ena_end} 0.7)
CLOAD GCLK 0 0.72f
.control
tran 1p 1200p 0 1p
meas tran tclk when v(clk)=0.35 rise=1
meas tran tgclk when v(gclk)=0.35 rise=1
meas tran gend find v(gclk) at=999p
print tgclk-tclk
.endc
.end
