* zulu-finnet ${title}
${includes}
.temp ${temperature}
.options klu

* PATH
${instances}

* SUPPLIES
VVSS VSS 0 0
VVDD VDD 0 ${vdd}

* CLOCKS AND DATA
Vclk clk 0 ${clk}
Vlclk lclk 0 ${lclk}
Vdin din 0 ${din}

* WIRES AND LOAD
Cq1n q1n 0 ${wire_q1n}
Clq lq 0 ${wire_lq}
Cdout dout 0 ${load_dout}

.control
save all
tran ${step} ${stop} 0 ${max_step}
write tran.raw
.endc
.end
