* trim_codes: each half's gain at every trim code, VIN held above or below VREF
.include $ROOT/build/netlists/trim_code.param
.include $ROOT/tests/cases/trim_codes.param
.csparam low={low}
.csparam high={high}
.csparam below_low={-low}
.csparam below_high={-high}

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Eref vin_ref 0 vref 0 1
Vin vin vin_ref dc {low}

* The swept half's pins follow the code, bit b of round(v(code)), and the other half's hold the
* nominal code. select is 1 while TRIMP is swept and 0 while TRIMN is.
Vcode code 0 dc 0
Vselect select 0 dc 1
Btrimp0 trimp0 0 V = {vdd} * (v(select) * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2)) + (1 - v(select)) * {trimp0})
Btrimp1 trimp1 0 V = {vdd} * (v(select) * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4)) + (1 - v(select)) * {trimp1})
Btrimp2 trimp2 0 V = {vdd} * (v(select) * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8)) + (1 - v(select)) * {trimp2})
Btrimp3 trimp3 0 V = {vdd} * (v(select) * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16)) + (1 - v(select)) * {trimp3})
Btrimp4 trimp4 0 V = {vdd} * (v(select) * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32)) + (1 - v(select)) * {trimp4})
Btrimn0 trimn0 0 V = {vdd} * ((1 - v(select)) * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2)) + v(select) * {trimn0})
Btrimn1 trimn1 0 V = {vdd} * ((1 - v(select)) * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4)) + v(select) * {trimn1})
Btrimn2 trimn2 0 V = {vdd} * ((1 - v(select)) * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8)) + v(select) * {trimn2})
Btrimn3 trimn3 0 V = {vdd} * ((1 - v(select)) * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16)) + v(select) * {trimn3})
Btrimn4 trimn4 0 V = {vdd} * ((1 - v(select)) * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32)) + v(select) * {trimn4})

Xdut vdd 0 vin vref vout ibias iclp icln trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3 trimn4
+ rectifier
Cload vout 0 0.5p

.control
set wr_singlescale
set wr_vecnames
alter vselect dc = 1
alter vin dc = $&low
dc vcode 0 31 1
let code = v(code)
let gain = abs((v(vout) - v(vref)) / (v(vin) - v(vref)))
wrdata trim_codes_positive_low.txt code gain
alter vin dc = $&high
dc vcode 0 31 1
let code = v(code)
let gain = abs((v(vout) - v(vref)) / (v(vin) - v(vref)))
wrdata trim_codes_positive_high.txt code gain
alter vselect dc = 0
alter vin dc = $&below_low
dc vcode 0 31 1
let code = v(code)
let gain = abs((v(vout) - v(vref)) / (v(vin) - v(vref)))
wrdata trim_codes_negative_low.txt code gain
alter vin dc = $&below_high
dc vcode 0 31 1
let code = v(code)
let gain = abs((v(vout) - v(vref)) / (v(vin) - v(vref)))
wrdata trim_codes_negative_high.txt code gain
.endc
.end
