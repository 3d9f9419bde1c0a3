* input_path_clip: BP under a step of the positive clip-control current, the input held at DC
* The caller sets ibias, offset, clip, rise, settle, stop, move and out_level besides vdd
.csparam clip={clip}
.csparam light={clip / 100}
.csparam start={settle}
.csparam stop={stop}
.csparam move={move}

Vdd vdd 0 {vdd}
Vin vin 0 {vdd/2 + offset}
Ibias vdd ibias {ibias}
Iclp vdd iclp DC 0 PWL(0 0 {settle} 0 {settle + rise} {clip})
Icln vdd icln 0
Xdut vdd 0 vin a bp bn ibias iclp icln input_path

Xra vdd 0 a mos_resistor
Xcore_p bp out 0 core_mirror
Xcore_n bn out 0 core_mirror
Vout out 0 {out_level}

.control
* BP at rest, on the catch under 1/100 of the step, and under the whole step
op
let bp_rest_v = v(bp)
print bp_rest_v
alter iclp dc = $&light
op
let bp_catch_v = v(bp)
print bp_catch_v
set catch = "$&bp_catch_v"
alter iclp dc = $&clip
op
let bp_clipped_v = v(bp)
let static_move_mv = ($catch - bp_clipped_v) * 1000
print bp_clipped_v static_move_mv
set clipped = "$&bp_clipped_v"
alter iclp dc = 0

* The step: lowest BP, and how long BP stays more than move below its clipped level
tran 0.5n $&stop 0 0.5n
let threshold = $clipped - move
meas tran bp_lowest_v min v(bp) from=$&start to=$&stop
meas tran falls_through when v(bp)=$&threshold fall=1
meas tran comes_back when v(bp)=$&threshold rise=1
let low_ns = (comes_back - falls_through) * 1e9
print low_ns
.endc
.end
