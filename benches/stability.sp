* stability: phase margin of the input follower's loop, broken at MO2's gate, on the whole rectifier
.include $ROOT/build/netlists/rectifier_loop.spice
.include $ROOT/build/netlists/trim_code.param
.include $ROOT/tests/cases/stability.param
.csparam offset_vref=0
.csparam offset_up10={small}
.csparam offset_down10={-small}
.csparam offset_up30={middle}
.csparam offset_down30={-middle}
.csparam offset_up100={large}
.csparam offset_down100={-large}
.csparam start_hz={start_hz}
.csparam stop_hz={stop_hz}
.csparam points_per_decade={points_per_decade}

Vdd vdd 0 {vdd}

* Nominal trim code, shared by both copies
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

* Cell as drawn, loop opened between A and FB
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Eref vin_ref 0 vref 0 1
Vin vin vin_ref dc 0
Xdut vdd 0 vin vref vout ibias iclp icln trimp0 trimp1 trimp2 trimp3 trimp4 trimn0 trimn1 trimn2 trimn3
+ trimn4 a fb rectifier_loop
Vinject fb a dc 0 ac 1
Cload vout 0 0.5p

* Second copy with the kit's p-well to deep n-well diode on A and VOUT
Ibias_well vdd ibias_well {ibias}
Iclp_well vdd iclp_well 0
Icln_well vdd icln_well 0
Eref_well vin_ref_well 0 vref_well 0 1
Vin_well vin_well vin_ref_well dc 0
Xdut_well vdd 0 vin_well vref_well vout_well ibias_well iclp_well icln_well trimp0 trimp1 trimp2 trimp3
+ trimp4 trimn0 trimn1 trimn2 trimn3 trimn4 a_well fb_well rectifier_loop
Vinject_well fb_well a_well dc 0 ac 1
Cload_well vout_well 0 0.5p
* Each diode hangs from its node through a 0 V source. Tied on directly, the kit's diode let
* ngspice settle at DC points that broke KCL at node A and VOUT by microamps.
Vwell_a a_well well_a 0
Xwell_a well_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={well_a_area} perim={well_a_perim}
Vwell_out vout_well well_out 0
Xwell_out well_out vdd sky130_fd_pr__model__parasitic__diode_pw2dn area={well_out_area} perim={well_out_perim}

* The closed cell, whose DC point the open copies must share
Ibias_closed vdd ibias_closed {ibias}
Iclp_closed vdd iclp_closed 0
Icln_closed vdd icln_closed 0
Eref_closed vin_ref_closed 0 vref_closed 0 1
Vin_closed vin_closed vin_ref_closed dc 0
Xclosed vdd 0 vin_closed vref_closed vout_closed ibias_closed iclp_closed icln_closed trimp0 trimp1 trimp2 trimp3
+ trimp4 trimn0 trimn1 trimn2 trimn3 trimn4 rectifier
Cload_closed vout_closed 0 0.5p

* DC points and loop gain T = -v(a) / v(fb) of both open copies at each input. The post script
* compares the three DC points, which the diodes' leakage should move by microvolts only.
.control
set wr_singlescale
set wr_vecnames
foreach point vref up10 down10 up30 down30 up100 down100
  let offset = offset_$point
  alter vin dc = $&offset
  alter vin_well dc = $&offset
  alter vin_closed dc = $&offset
  op
  let dc_a = v(a)
  let dc_a_well = v(a_well)
  let dc_a_closed = v(xclosed.a)
  let dc_vout = v(vout)
  let dc_vout_well = v(vout_well)
  let dc_vout_closed = v(vout_closed)
  wrdata stability_{$point}_dc.txt dc_a dc_a_well dc_a_closed dc_vout dc_vout_well dc_vout_closed
  ac dec $&points_per_decade $&start_hz $&stop_hz
  let loop = -v(a) / v(fb)
  let loop_well = -v(a_well) / v(fb_well)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  let loop_well_re = real(loop_well)
  let loop_well_im = imag(loop_well)
  wrdata stability_{$point}.txt loop_re loop_im loop_well_re loop_well_im
end
.endc
.end
