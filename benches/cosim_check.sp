* cosim_check: trim_cal through d_cosim, one search with above held high and one with it held low
* The library comes from make cosim

.model cal d_cosim simulation="$ROOT/build/cosim/trim_cal.so"
.model to_digital adc_bridge in_low=0.9 in_high=0.9
.model to_analogue dac_bridge out_low=0 out_high=1.8

* Stimulus at 10 MHz
Vclk clk_a 0 PULSE(0 1.8 50n 1n 1n 49n 100n)
Vrst rst_a 0 PWL(0 1.8 300n 1.8 301n 0)
Vstart start_a 0 PWL(0 0 500n 0 501n 1.8 700n 1.8 701n 0 6.5u 0 6.501u 1.8 6.7u 1.8 6.701u 0)
Vabove above_a 0 PWL(0 1.8 6u 1.8 6.001u 0)

ain [clk_a rst_a start_a above_a] [clk rst start above] to_digital
acal [clk rst start above] [p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 half done] cal
aout [p4 p3 p2 p1 p0 n4 n3 n2 n1 n0 half done] [trimp4 trimp3 trimp2 trimp1 trimp0 trimn4 trimn3 trimn2
+ trimn1 trimn0 half_a done_a] to_analogue

Bcodep codep 0 V = (16 * v(trimp4) + 8 * v(trimp3) + 4 * v(trimp2) + 2 * v(trimp1) + v(trimp0)) / 1.8
Bcoden coden 0 V = (16 * v(trimn4) + 8 * v(trimn3) + 4 * v(trimn2) + 2 * v(trimn1) + v(trimn0)) / 1.8

.control
tran 10n 13u
meas tran trimp_idle find v(codep) at=450n
meas tran trimn_idle find v(coden) at=450n
meas tran done_idle find v(done_a) at=450n
meas tran trimp_above_high find v(codep) at=6u
meas tran trimn_above_high find v(coden) at=6u
meas tran done_above_high find v(done_a) at=6u
meas tran trimp_above_low find v(codep) at=13u
meas tran trimn_above_low find v(coden) at=13u
meas tran done_above_low find v(done_a) at=13u
.endc
.end
