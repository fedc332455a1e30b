* zulu-finnet AC playback: ${module} at ${count} points, each terminal driven in turn

* MODELS
${models}

* DEVICES
${devices}

.control
${saves}
ac lin 1 ${frequency} ${frequency}
write ac_playback.raw
.endc
.end
