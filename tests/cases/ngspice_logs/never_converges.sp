* Latch with tolerances below double precision: gmin stepping, source stepping and the transient op all fail
.include header.sp
.option reltol=1e-17 vntol=1e-30 abstol=1e-30
vdd vdd 0 {vdd}
xnq q qb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnqb qb q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpqb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.control
op
.endc
.end
