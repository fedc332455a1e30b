* zulu-finnet ${title}
${includes}
.temp ${temperature}
.options ${options}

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
save ${saved}
tran ${step} ${stop} 0 ${max_step}
write tran.raw
.endc
.end
