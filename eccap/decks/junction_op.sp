* ${flavour} junctions, AS = AD = W*Ls and PS = PD = 2(W + Ls), zero bias, ${corner}
${header}

${devices}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

.control
op
${prints}
showmod m.xj0.msky130_fd_pr__${flavour} : toxe dlc cjd cjswd cjswgd cgso cf
.endc
.end
