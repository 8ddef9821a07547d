# One arc of each sample cell timed on the Liberty named by ECCAP_LIBERTY
set here [file dirname [info script]]
read_liberty $env(ECCAP_LIBERTY)
read_verilog [file join $here cells.v]
link_design eccap_cells

# DRIVE AND LOAD
# 0.1224 ns and 5.5 fF lie between the kit's index points at tt and at ss
set_input_transition 0.1224 [all_inputs]
set_load 0.0055 [all_outputs]

# ARCS
foreach {from to instance pin} {inv_a inv_y inv A nand2_a nand2_y nand2 A nand3_c nand3_y nand3 C} {
  report_checks -unconstrained -from [get_ports $from] -rise_to [get_ports $to] -fields {slew cap} -digits 4
  report_checks -unconstrained -from [get_ports $from] -fall_to [get_ports $to] -fields {slew cap} -digits 4
  report_dcalc -from [get_pins $instance/$pin] -to [get_pins $instance/Y] -digits 4
}
exit
