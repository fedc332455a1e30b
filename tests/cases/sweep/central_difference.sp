* drain current at Vd = Vs +- 1 mV: ${model}, ${polarity} frame sign ${sign}
.include ${model_card}
.temp ${temperature}

VG g 0 dc ${vg}
VSP sp 0 dc ${vs}
VDP dp 0 dc ${vd_above}
VSM sm 0 dc ${vs}
VDM dm 0 dc ${vd_below}
NP dp g sp 0 ${model} l=20n nfin=1
NM dm g sm 0 ${model} l=20n nfin=1

.control
op
write op.raw
.endc
.end
