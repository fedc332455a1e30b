* zulu-finnet Gummel symmetry: ${module} at Vgs ${gate} V about Vmid ${middle} V, nfin ${nfin}, ${polarity} frame sign ${sign}

* The sweep is solved to reltol 1e-9 and abstol 1e-18 A. At the default reltol of 1e-3 the DC sweep
* keeps the first Newton step from the previous point, whose current is off by up to 1e-3 and hides
* the model's own symmetry.
.options reltol=1e-9 abstol=1e-18

* MODEL
.model ann_dev ${module} vth=${vth}

* MIDPOINT, GATE AND BODY
VM m 0 dc ${midpoint}
VG g 0 dc ${gate_voltage}
VB b 0 dc 0

* DRAIN AND SOURCE MIRRORED ABOUT THE MIDPOINT
VX x 0 dc 0
ED dx m x 0 ${sign}
ES s m x 0 ${mirror}
VID dx d dc 0

* DEVICE
N1 d g s b ann_dev nfin=${nfin}

.control
save i(vid) v(x) v(d) v(s)
dc VX ${start} ${stop} ${step}
write gummel.raw
.endc
.end
