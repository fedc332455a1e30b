* zulu-finnet device bounds: ${what} at ${corner}
.include ${model_card}
.temp ${temperature}

* ONE FIN OF EACH POLARITY
VGN gn 0 dc ${gate}
VDN dn 0 dc ${drain}
NN dn gn 0 0 nmos_rvt l=${length} nfin=1
VGP gp 0 dc -${gate}
VDP dp 0 dc -${drain}
NP dp gp 0 0 pmos_rvt l=${length} nfin=1

.control
save i(vdn) i(vdp) @nn[cgg] @np[cgg]
op
write op.raw
.endc
.end
