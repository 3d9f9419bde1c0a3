* mirror_probe: core_mirror's diode and output devices, each alone, by plain DC sweeps
.include $ROOT/tests/cases/mirror_ratio.param
.csparam current_high={current_high}
.csparam shift={shift}
.csparam supply={vdd}

* Sizes are .params from the test, each device holding every unit and finger of its cell device
Idiode 0 gate_diode {current_high}
Xdiode gate_diode gate_diode 0 0 sky130_fd_pr__nfet_01v8 W={diode_w} L={diode_l} nf={diode_nf}

Vgate gate 0 {vdd/2}
Vdrain drain 0 {vdd/2}
Xoutput drain gate 0 0 sky130_fd_pr__nfet_01v8 W={output_w} L={output_l} nf={output_nf}

.control
* V(IN) of the diode at the high current
let current_start = current_high / 2
let current_stop = current_high * 2
let current_step = current_high / 1000
dc idiode $&current_start $&current_stop $&current_step
meas dc v_in find v(gate_diode) at=$&current_high
let v_shifted = v_in + shift

* The next dc starts a new plot, so both levels are carried over as variables
set matched_level = $&v_in
set shifted_level = $&v_shifted

* output device with its gate at V(IN), drain swept
alter vgate dc = $matched_level
dc vdrain 0 $&supply 1m
let drain_current = -i(vdrain)
meas dc i_matched find drain_current at=$matched_level
meas dc i_shifted find drain_current at=$shifted_level

let probe_error_10u_pct = abs(i_matched / current_high - 1) * 100
let probe_shift_300mv_pct = (i_shifted / current_high - 1) * 100
print probe_error_10u_pct probe_shift_300mv_pct
.endc
.end
