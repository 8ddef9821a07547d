* ${cell} ${pin} to ${output}, side inputs ${state}, port capacitances by AC at Vin ${vin} V, Vout ${vout} V, ${corner}
${header}

${devices}
vout out 0 dc ${vout} ac 0
vin in 0 dc ${vin} ac 1
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${sides}

.control
ac lin 1 ${frequency} ${frequency}
let in_from_in = -imag(i(vin)) / (2 * pi * ${frequency})
let out_from_in = -imag(i(vout)) / (2 * pi * ${frequency})
echo result in_from_in $$&in_from_in
echo result out_from_in $$&out_from_in
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 ${frequency} ${frequency}
let in_from_out = -imag(i(vin)) / (2 * pi * ${frequency})
let out_from_out = -imag(i(vout)) / (2 * pi * ${frequency})
echo result in_from_out $$&in_from_out
echo result out_from_out $$&out_from_out
.endc
.end
