* zulu-finnet ${title}
${includes}
.temp ${temperature}
.options klu

* PATH
${instances}

* SUPPLIES
VVSS VSS 0 0
VVDD VDD 0 ${vdd}

* CLOCK, DATA AND TEST ENABLE
Vclk clk 0 ${clk}
Vdin din 0 ${din}
Vdcap dcap 0 ${dcap}
Vse se 0 0

* WIRES AND LOAD
Cen en 0 ${wire_en}
Cgclk gclk 0 ${wire_gclk}
Cdout dout 0 ${load_dout}

.control
save all
tran ${step} ${stop} 0 ${max_step}
write tran.raw
.endc
.end
