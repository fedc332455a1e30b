* zulu-finnet unseen points: ${model} at ${corner}, ${count} points, ${polarity} frame sign ${sign}
${setup}
.options klu

* DEVICES AT THEIR POINTS
${devices}

* ZERO-BIAS REFERENCES
${references}

.control
${saves}
op
write op.raw
.endc
.end
