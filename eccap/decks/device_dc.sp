* ${flavour} ${sizes}, nested dc sweeps at each body bias, ${corner}
${header}

.option abstol=1e-15

* each device hangs on the shared nodes through its own 0 V meters
${devices}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

.control
set filetype=binary
set appendwrite
save ${saves}
${sweeps}
.endc
.end
