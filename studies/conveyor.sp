* conveyor study: the hand-sized conveyor with RA on node A and a core on each of BP and BN
* studies/conveyor.py fills the fields in braces before the run
.lib {models} {process}
.temp {temperature}
.include {build}/netlists/mos_resistor.spice
.include {build}/netlists/core_mirror.spice
.include {studies}/conveyor.spice
{overrides}

Vdd vdd 0 1.8
Ibias vdd ibias 2u
Vref vref 0 0.9
Vin vin vref dc 0 sin(0 10m 100k)
Xpath vdd 0 vin a bp bn ibias fb_in conveyor
Vinject fb_in a dc 0 ac 1

* RA, its current read by Vra; the cores' outputs held where the output mirror holds them
Vra a ra 0
Xra vdd 0 ra mos_resistor
Vcore_p bp bp_core 0
Vcore_n bn bn_core 0
Vout s 0 1.2
Xcore_p bp_core s 0 core_mirror
Xcore_n bn_core s 0 core_mirror

* the clip copies' drains as drawn, control currents at zero
XMCL2 bp 0 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4
XMCL4 bn 0 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4

* the isolated p-well's junction on A, 51 fF at 0.9 V by the kit's diode model
Cwell a 0 51f

.control
set wr_singlescale
set wr_vecnames
op
let idle_sink = @m.xpath.xm2.msky130_fd_pr__nfet_01v8[id]
let idle_source = @m.xpath.xm3.msky130_fd_pr__pfet_01v8[id]
let supply = -i(vdd)
let offset = v(vin) - v(a)
wrdata conveyor_idle.txt idle_sink idle_source supply offset
foreach point {points}
  alter vin dc = $point
  ac dec 20 1k 3g
  let loop = -v(a) / v(fb_in)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata conveyor_loop_{{$point}}.txt loop_re loop_im
end
alter vin dc = 0
dc vin -0.1 0.1 0.01
let offset = v(vin) - v(vref)
let ir = i(vra)
let into_bp = i(vcore_p)
let into_bn = i(vcore_n)
let bp_v = v(bp)
let bn_v = v(bn)
wrdata conveyor_dc.txt offset ir into_bp into_bn bp_v bn_v
tran 10n 40u 10u
let vin_rel = v(vin) - v(vref)
let a_rel = v(a) - v(vref)
let cores = i(vcore_p) + i(vcore_n)
wrdata conveyor_small.txt vin_rel a_rel cores
alter @vin[sin] [ 0 0.1 100k ]
tran 10n 40u 10u
let vin_rel = v(vin) - v(vref)
let a_rel = v(a) - v(vref)
let cores = i(vcore_p) + i(vcore_n)
let idd = -i(vdd)
wrdata conveyor_large.txt vin_rel a_rel cores idd
alter @vin[sin] [ 0 0.1 10meg ]
tran 0.2n 1.6u 1u
let vin_rel = v(vin) - v(vref)
let a_rel = v(a) - v(vref)
let cores = i(vcore_p) + i(vcore_n)
wrdata conveyor_fast.txt vin_rel a_rel cores
.endc
.end
