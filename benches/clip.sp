* clip: clip transfer of each half at VIN = VREF +/- 100 mV, with the other half free and then clipped
.include $ROOT/tests/cases/clip.param
.include $ROOT/build/netlists/trim_code.param
.csparam up={peak}
.csparam down={-peak}
.csparam clip_stop={clip_stop}
.csparam clip_step={clip_step}

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0

* VIN is held about VREF, the cell's own output
Eref vin_ref 0 vref 0 1
Vin vin vin_ref {peak}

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

* positive half
alter vin dc = $&up
dc iclp 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_positive.txt vout_rel
alter icln dc = $&clip_stop
dc iclp 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_positive_other_clipped.txt vout_rel
alter icln dc = 0

* negative half
alter vin dc = $&down
dc icln 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_negative.txt vout_rel
alter iclp dc = $&clip_stop
dc icln 0 $&clip_stop $&clip_step
let vout_rel = v(vout) - v(vref)
wrdata clip_negative_other_clipped.txt vout_rel
.endc
.end
