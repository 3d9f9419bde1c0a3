* bandwidth: rectifier output at a 100 mV input over a list of frequencies, written for the post script
.include $ROOT/tests/cases/bandwidth.param
.include $ROOT/build/netlists/trim_code.param

* Each pass of the loop below sets the frequency before it runs
.param frequency=100k

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0

* VIN is driven about VREF, the cell's own output
Eref vin_ref 0 vref 0 1
Vin vin vin_ref DC 0 SIN(0 {amplitude} {frequency})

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

.control
set wr_singlescale
set wr_vecnames
let index = 0
while index < count
  let frequency_now = frequency_$&index
  let stop = periods_$&index / frequency_now
  let start = stop - kept / frequency_now
  let step = 1 / (frequency_now * points_$&index)
  alterparam frequency = $&frequency_now
  reset
  tran $&step $&stop $&start $&step
  let vin_rel = v(vin) - v(vref)
  let vout_rel = v(vout) - v(vref)
  set file = bandwidth_{$&index}.txt
  wrdata $file vin_rel vout_rel
  destroy all
  let index = index + 1
end
.endc
.end
