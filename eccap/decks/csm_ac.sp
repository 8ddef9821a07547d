* ${cell} ${pin} to ${output}, side inputs ${state}, port capacitances by AC at ${bias}, ${corner}
${header}

${devices}
${sources}
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${sides}

.control
${runs}
.endc
.end
