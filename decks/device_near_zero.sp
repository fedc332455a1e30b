* zulu-finnet near-zero rows: ${model} at ${corner}, nfin ${nfin}, ${polarity} frame sign ${sign}
.include ${model_card}
.temp ${temperature}
.options klu

* GATE DRIVE
VG g0 0 dc 0

* DEVICES AT VD = VS + OFFSET
${devices}

.control
dc VG 0 ${gate_stop} ${gate_step}
write dc.raw
.endc
.end
