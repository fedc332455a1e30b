* zulu-finnet device sweep: ${model} at ${corner}, nfin ${nfin}, ${polarity} frame sign ${sign}
.include ${model_card}
.temp ${temperature}
.options klu

* GATE DRIVE
VG g0 0 dc 0

* DEVICES, THREE COPIES PER DRAIN AND SOURCE PAIR
${devices}

.control
save all ${charges}
dc VG 0 ${gate_stop} ${gate_step}
write dc.raw
destroy all
${ac_steps}
.endc
.end
