* ${flavour}, gate charge of every size at two body biases, ${corner}
${header}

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
