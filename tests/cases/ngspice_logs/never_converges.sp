* Latch with tolerances below double precision: gmin stepping, source stepping and the transient op all fail
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 25
.param vdd=1.8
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
