* zulu-finnet ${title}
${includes}
.temp ${temperature}
.options klu

* CELL
Xdut ${ports} ${cell}

* SUPPLIES
VVSS VSS 0 0
VVDD VDD 0 ${vdd}

* INPUTS
${sources}

* LOADS
${loads}

.control
save all
tran ${step} ${stop} 0 ${max_step}
write tran.raw
.endc
.end
