* catch_move: catch level of BP and BN from no reverse current up to the largest, VIN at VREF
.include $ROOT/build/netlists/trim_code.param
.include $ROOT/tests/cases/catch_move.param
.csparam reverse={reverse}
.csparam reverse_step={1/reverse_steps}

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

* The reverse current is sunk from BP and BN by the bench, not by the clip copies, because a
* copy with its drain at the catch level carries only about 0.91 of ICLP at ff_hot.
* Irest takes the feed's idle current off the node, so that the catch starts from no reverse
* current, and Greverse then sinks level x reverse.
Vlevel level 0 dc 0
Irest_p xdut.bp 0 dc 0
Irest_n xdut.bn 0 dc 0
Greverse_p xdut.bp 0 level 0 {reverse}
Greverse_n xdut.bn 0 level 0 {reverse}

* Copies of the cores at the voltages of BP and BN read the current into each core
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
* idle current into each core, catch still off
op
let idle_bp = i(vcore_p)
let idle_bn = i(vcore_n)
let idle_bp_na = idle_bp * 1e9
let idle_bn_na = idle_bn * 1e9
print idle_bp_na idle_bn_na

* reverse sweep from the idle point
alter irest_p dc = $&idle_bp
alter irest_n dc = $&idle_bn
dc vlevel 0 1 $&reverse_step
let sunk = v(level) * $&reverse
let bp = v(xdut.bp)
let bn = v(xdut.bn)
wrdata catch_move.txt sunk bp bn
.endc
.end
