* ${cell} ${pin} to ${output}, side inputs ${state}, NLDM points of the CSM, input ${edge}, ${corner}
${subcircuit}

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${instances}

.control
set filetype=binary
tran ${step} ${stop} 0 ${most}
write result.raw ${vectors}
.endc
.end
