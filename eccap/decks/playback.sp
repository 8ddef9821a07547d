* ${cell} ${pin} to ${output}, side inputs ${state}, CSM against the transistor netlist, input ${edge}, ${corner}
${header}
${netlist}
${subcircuit}

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
vdrive drive 0 ${source}
${sides}
* each side has its own driver resistance and load
rdrive_t drive in_t ${resistance}
rdrive_m drive in_m ${resistance}
xdut ${ports} ${cell_name}
xcsm in_m out_m vpwr vgnd ${csm}
cload_t out_t 0 ${load}
cload_m out_m 0 ${load}

.control
set filetype=binary
set appendwrite
${runs}
.endc
.end
