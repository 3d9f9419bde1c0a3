* input_path_mean: currents of RA and into each core at points of one sine period, held at DC
* The caller sets ibias, small, large and out_level besides vdd; the period has 16 points
.csparam vref={vdd/2}
.csparam small={small}
.csparam up_large={vdd/2 + large}
.csparam down_large={vdd/2 - large}

Vdd vdd 0 {vdd}
Vddp vdd vddp 0
Vin vin 0 {vdd/2}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Xdut vddp 0 vin a bp bn ibias iclp icln input_path

Vra a ra 0
Xra vdd 0 ra mos_resistor
Vbp bp core_p 0
Vbn bn core_n 0
Xcore_p core_p out 0 core_mirror
Xcore_n core_n out 0 core_mirror
Vout out 0 {out_level}

.control
* At VREF: the path's own supply current (IBIAS apart) and both diode nodes
alter vin dc = $&vref
op
let supply_at_vref = i(vddp)
print supply_at_vref

* The peaks, where each half's gain is read, and where BP and BN are highest
alter vin dc = $&up_large
op
let ir_up_large = i(vra)
let into_bp_up_large = i(vbp)
let bp_up_large = v(bp)
print ir_up_large into_bp_up_large bp_up_large
alter vin dc = $&down_large
op
let ir_down_large = i(vra)
let into_bn_down_large = i(vbn)
let bn_down_large = v(bn)
print ir_down_large into_bn_down_large bn_down_large

* The sine's points, phase (k + 1/2) / 16 of a period
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = vref + small * sin(($k + 0.5) / 16 * 2 * pi)
  alter vin dc = $&level
  op
  let ir_$k = i(vra)
  let into_bp_$k = i(vbp)
  let into_bn_$k = i(vbn)
  print ir_$k into_bp_$k into_bn_$k
end
.endc
.end
