* ${flavour} W=${w}u L=${l}u, AC terminal currents at one bias, ${corner}
${header}

xm1 d g s b sky130_fd_pr__${flavour} w=${w} l=${l}
vd d 0 dc ${vd} ac 0
vg g 0 dc ${vg} ac 0
vs s 0 dc 0 ac 0
vb b 0 dc ${vb} ac 0

.control
set filetype=binary
set appendwrite
save ${saves}
${excitations}
.endc
.end
