* ${flavour}, gate row by AC at each bias, ${corner}
${header}

vg g 0 0
vd d 0 0
vdx dx 0 0 ac 1
vs s 0 0
vsx sx 0 0 ac 1
vb b 0 ${vb}
vbx bx 0 ${vb} ac 1
${devices}

.control
set filetype=binary
set appendwrite
save ${saves}
${steps}
.endc
.end
