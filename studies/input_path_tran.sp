* input_path_tran: the input path driven by a sine about VREF, with each half's gain read at DC first
* The caller sets ibias, amplitude, frequency, periods, points, large and out_level besides vdd
.csparam vref={vdd/2}
.csparam up_large={vdd/2 + large}
.csparam down_large={vdd/2 - large}
.csparam last={(periods - 1) / frequency}
.csparam before={(periods - 2) / frequency}
.csparam stop={periods / frequency}
.csparam step={1 / frequency / points}

Vdd vdd 0 {vdd}
Vin vin 0 DC {vdd/2} SIN({vdd/2} {amplitude} {frequency})
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Xdut vdd 0 vin a bp bn ibias iclp icln input_path

Vra a ra 0
Xra vdd 0 ra mos_resistor
Vbp bp core_p 0
Vbn bn core_n 0
Xcore_p core_p out 0 core_mirror
Xcore_n core_n out 0 core_mirror
Vout out 0 {out_level}

.control
* Each half's gain at the peaks
alter vin dc = $&up_large
op
let ir_up_large = i(vra)
let into_bp_up_large = i(vbp)
print ir_up_large into_bp_up_large
alter vin dc = $&down_large
op
let ir_down_large = i(vra)
let into_bn_down_large = i(vbn)
print ir_down_large into_bn_down_large
alter vin dc = $&vref

* Means over the last period, and the core currents over the one before to show settling
tran $&step $&stop 0 $&step
let ir_positive = (i(vra) + abs(i(vra))) / 2
let ir_negative = (abs(i(vra)) - i(vra)) / 2
let bp_positive = (i(vbp) + abs(i(vbp))) / 2
let bn_positive = (i(vbn) + abs(i(vbn))) / 2
let lag = v(vin) - v(a)
meas tran ir_positive_mean avg ir_positive from=$&last to=$&stop
meas tran ir_negative_mean avg ir_negative from=$&last to=$&stop
meas tran bp_positive_mean avg bp_positive from=$&last to=$&stop
meas tran bn_positive_mean avg bn_positive from=$&last to=$&stop
meas tran into_bp_mean avg i(vbp) from=$&last to=$&stop
meas tran into_bn_mean avg i(vbn) from=$&last to=$&stop
meas tran into_bp_before avg i(vbp) from=$&before to=$&last
meas tran into_bn_before avg i(vbn) from=$&before to=$&last
meas tran lag_max max lag from=$&last to=$&stop
meas tran lag_min min lag from=$&last to=$&stop
.endc
.end
