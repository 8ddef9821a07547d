* ${cell} pin ${pin} ${edge}, side inputs ${state}, ${corner}
${header}
${netlist}

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
vpin drive 0 pwl(0 ${v_start} ${t_edge} ${v_start} ${t_end} ${v_end})
${sides}
xdut ${ports} ${cell}
cload ${output} 0 ${load}

* CHARGE METER
* The integrator capacitor obeys the same integration formula as the device
* charges, so its voltage is their change exactly; a trapezoid sum of i(vpin)
* over Gear steps is not. Gear, because trapezoidal steps ring at 100 us.
fmeter 0 meter vpin 1
cmeter meter 0 ${meter_farad}
rmeter meter 0 1e15
.option method=gear

.control
tran ${t_step} ${t_stop} 0 ${t_max}
meas tran meter_end find v(meter) at=${t_stop}
meas tran out_final find v(${output}) at=${t_stop}
meas tran pin_final find i(vpin) at=${t_stop}
let charge = meter_end * ${meter_farad}
echo result charge $$&charge
echo result out_final $$&out_final
echo result pin_final $$&pin_final
.endc
.end
