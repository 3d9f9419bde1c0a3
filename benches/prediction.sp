* prediction: RA, the input range and each half's full-clip current, for the engine's predictions
.include $ROOT/tests/cases/prediction.param
.include $ROOT/build/netlists/trim_code.param
.csparam resistor_start={resistor_start}
.csparam resistor_stop={resistor_stop}
.csparam resistor_step={resistor_step}
.csparam offset={offset}
.csparam range_stop={range_stop}
.csparam range_down={-range_stop}
.csparam range_step={range_step}
.csparam range_back={-range_step}
.csparam up={peak}
.csparam down={-peak}
.csparam clip_stop={clip_stop}
.csparam clip_step={clip_step}

Vdd vdd 0 {vdd}

* lone input resistor
Vx x 0 {vdd/2}
Xres vdd 0 x mos_resistor

* whole rectifier, VIN held about VREF
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Eref vin_ref 0 vref 0 1
Vin vin vin_ref 0

* nominal trim code
Vtrimp0 trimp0 0 {trimp0*vdd}
Vtrimp1 trimp1 0 {trimp1*vdd}
Vtrimp2 trimp2 0 {trimp2*vdd}
Vtrimp3 trimp3 0 {trimp3*vdd}
Vtrimp4 trimp4 0 {trimp4*vdd}
Vtrimn0 trimn0 0 {trimn0*vdd}
Vtrimn1 trimn1 0 {trimn1*vdd}
Vtrimn2 trimn2 0 {trimn2*vdd}
Vtrimn3 trimn3 0 {trimn3*vdd}
Vtrimn4 trimn4 0 {trimn4*vdd}

Xdut vdd 0 vin vref vout ibias iclp icln trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3 trimn4
+ rectifier
Cload vout 0 {load}

* An idle event-driven instance makes ngspice carry each DC sweep point over from the last one.
* Without it, the HSPICE compatibility mode that signoff sets starts every point from scratch
* with gmin stepping, which made these sweeps about 20 times slower.
Aidle [vdd] [vdd_level] idle_bridge
.model idle_bridge adc_bridge(in_low=0.5 in_high=1.0)

.control
set wr_singlescale
set wr_vecnames

* secant resistance on both sides of the null
dc vx $&resistor_start $&resistor_stop $&resistor_step
let ix = -i(vx)
meas dc null_v when ix=0
let above_null = v(x) - null_v
meas dc i_pos find ix when above_null=$&offset
meas dc i_neg find ix when above_null=-$&offset
let r_pos_kohm = offset / i_pos / 1000
let r_neg_kohm = offset / abs(i_neg) / 1000
print r_pos_kohm r_neg_kohm

* input range, one sweep each way from VREF
dc vin 0 $&range_stop $&range_step
let vout_rel = v(vout) - v(vref)
wrdata range_above.txt vout_rel
dc vin 0 $&range_down $&range_back
let vout_rel = v(vout) - v(vref)
wrdata range_below.txt vout_rel

* clip transfer of each half, the other at zero
alter vin dc = $&up
dc iclp 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_positive.txt vout_rel
alter vin dc = $&down
dc icln 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_negative.txt vout_rel
.endc
.end
