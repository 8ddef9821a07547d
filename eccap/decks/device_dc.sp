* ${flavour} W=${w}u L=${l}u, nested dc sweeps at each body bias, ${corner}
${header}

.option abstol=1e-15

xm1 d g s b sky130_fd_pr__${flavour} w=${w} l=${l}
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
