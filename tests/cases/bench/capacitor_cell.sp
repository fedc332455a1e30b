* Made-up cell for the testbench tests: its inputs load plain capacitors of known value, and QN follows CLK
* through an ideal inverter into a 10 kohm, 2 fF RC so that every port is connected.
.subckt CAPCELL VSS VDD CLK D QN
CCLK CLK VSS 0.47f
CD D VSS 0.56f
EINV INV VSS VDD CLK 1
RQ INV QN 10k
CQ QN VSS 2f
.ends
