* zulu-finnet playback: ${module} at ${count} points

* MODELS
${models}

* DEVICES
${devices}

.control
${saves}
op
write playback.raw
.endc
.end
