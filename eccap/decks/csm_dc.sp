* ${cell} ${pin} to ${output}, side inputs ${state}, network currents and charges over ${over}, ${corner}
${header}

.option abstol=1e-15

* each network reaches the output through its own 0 V meter
${devices}
${holds}
vout out 0 0
vin in 0 0
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${sides}

.control
set filetype=binary
set appendwrite
save ${saves}
${sweeps}
.endc
.end
