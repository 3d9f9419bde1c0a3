* feed_error: currents that the feeds put into the cores about VREF, against RA's own current
.include $ROOT/build/netlists/trim_code.param
.include $ROOT/tests/cases/feed_error.param
.csparam small={small}
.csparam large={large}
.csparam below={-large}

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Eref vin_ref 0 vref 0 1
Vin vin vin_ref dc 0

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
Cload vout 0 0.5p

* No pin carries the feed currents, so copies of RA and of each core are held at the voltages
* of A, BP and BN by unity VCVSs. A copy at the same voltage carries the same current as the
* cell's own device, and its 0 V source reads it. This holds for nominal devices only, because
* a Monte Carlo sample gives the copies their own mismatch.
Eresistor resistor_copy 0 xdut.a 0 1
Vresistor resistor_copy resistor_probe 0
Xresistor vdd 0 resistor_probe mos_resistor
Ecore_p core_p_copy 0 xdut.bp 0 1
Vcore_p core_p_copy core_p_probe 0
Ecore_n core_n_copy 0 xdut.bn 0 1
Vcore_n core_n_copy core_n_probe 0
Ehold hold 0 xdut.s 0 1
Xcore_p core_p_probe hold 0 core_mirror
Xcore_n core_n_probe hold 0 core_mirror

.control
set wr_singlescale
set wr_vecnames
dc vin $&below $&large $&small
let offset = v(vin) - v(vref)
let ir = i(vresistor)
let into_bp = i(vcore_p)
let into_bn = i(vcore_n)
wrdata feed_error.txt offset ir into_bp into_bn
.endc
.end
