* ${cell} pin ${pin} ${order}, side inputs ${state}, ${corner}
${header}
${netlist}

vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
vpin drive 0 pwl(0 ${v_from} ${first_start} ${v_from} ${first_end} ${v_to} ${second_start} ${v_to} ${second_end} ${v_from})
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
meas tran meter_first find v(meter) at=${t_window}
meas tran meter_second find v(meter) at=${t_stop}
meas tran pin_first find i(vpin) at=${t_window}
meas tran pin_second find i(vpin) at=${t_stop}
let charge_first = meter_first * ${meter_farad}
let charge_second = (meter_second - meter_first) * ${meter_farad}
echo result charge_first $$&charge_first
echo result charge_second $$&charge_second
echo result pin_first $$&pin_first
echo result pin_second $$&pin_second
.endc
.end
