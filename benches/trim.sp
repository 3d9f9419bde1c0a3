* trim: each half's gain trimmed by the calibration state machine, co-simulated through d_cosim
.include $ROOT/build/netlists/trim_code.param
.include $ROOT/tests/cases/trim.param
.csparam stop={stop}
.csparam start_time={start}
.csparam step_time={settle * clock}
.csparam period={1 / frequency}
.csparam search={search}

.model calibration d_cosim simulation="$ROOT/build/cosim/trim_cal.so"
.model to_digital adc_bridge in_low=0.9 in_high=0.9
.model to_analogue dac_bridge out_low=0 out_high={vdd} out_undef=0
* The comparison is part of the bench: VOUT above VREF + amplitude, resolved to 10 uV
.model comparison adc_bridge in_low=-1e-5 in_high=1e-5

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Eref vin_ref 0 vref 0 1

* VIN: the sine at the nominal codes, VREF + amplitude while TRIMP is searched, VREF - amplitude
* while TRIMN is, then the sine again with both codes held
Bvin vin vin_ref V = time < {search} ? {amplitude} * sin(2 * pi * {frequency} * time) :
+ (time < {held} ? {amplitude} * (1 - 2 * (v(half_a) > 0.9)) : {amplitude} * sin(2 * pi * {frequency} * (time - {held})))

* State machine: clock, reset until the search, one start pulse
Vclk clk_a 0 PULSE(0 {vdd} {clock / 2} 1n 1n {clock / 2 - 1n} {clock})
Vrst rst_a 0 PWL(0 {vdd} {search} {vdd} {search + 1n} 0)
Vstart start_a 0 PWL(0 0 {start} 0 {start + 1n} {vdd} {start + 2 * clock} {vdd} {start + 2 * clock + 1n} 0)
Bcompare compare 0 V = v(vout) - v(vref) - {amplitude}
abridge [clk_a rst_a start_a] [clk rst start] to_digital
acompare [compare] [above] comparison
acal [clk rst start above] [p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 half done] calibration
aout [p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 half done] [trimp4 trimp3 trimp2 trimp1 trimp0 trimn4 trimn3 trimn2
+ trimn1 trimn0 half_a done_a] to_analogue

Xdut vdd 0 vin vref vout ibias iclp icln trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3 trimn4
+ rectifier
Cload vout 0 0.5p

.control
tran 10n $&stop 0 10n
let vin_rel = v(vin) - v(vref)
let vout_rel = v(vout) - v(vref)
let codep = (16 * v(trimp4) + 8 * v(trimp3) + 4 * v(trimp2) + 2 * v(trimp1) + v(trimp0)) / v(vdd)
let coden = (16 * v(trimn4) + 8 * v(trimn3) + 4 * v(trimn2) + 2 * v(trimn1) + v(trimn0)) / v(vdd)
let half_level = v(half_a) / v(vdd)
let done_level = v(done_a) / v(vdd)
* Steps of each half from the search's timing, and the windows of the two sines
meas tran half_time when half_level=0.5 rise=1
meas tran done_time when done_level=0.5 rise=1
let steps_pos = (half_time - $&start_time) / $&step_time
let steps_neg = (done_time - half_time) / $&step_time
let trim_period = $&period
let untrimmed_end = $&search
print steps_pos steps_neg trim_period untrimmed_end
set wr_singlescale
set wr_vecnames
wrdata trim.txt vin_rel vout_rel codep coden half_level done_level
.endc
.end
