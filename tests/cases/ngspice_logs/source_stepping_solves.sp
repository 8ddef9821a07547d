* Floating node held by two reverse-biased junctions: dynamic and true gmin stepping fail, source stepping solves the op
.include header.sp
.option gmin=1.8e-19
vdd vdd 0 {vdd}
xlow 0 f sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
xhigh f vdd sky130_fd_pr__diode_pw2nd_05v5 area=1e-12
.control
op
print v(f)
.endc
.end
