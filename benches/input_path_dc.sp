* input_path_dc: feed currents about VREF and saturation of the input path over a sweep of VIN
* The caller sets ibias, small, large, span, step and out_level besides vdd
.csparam vref={vdd/2}
.csparam up_small={vdd/2 + small}
.csparam down_small={vdd/2 - small}
.csparam up_large={vdd/2 + large}
.csparam down_large={vdd/2 - large}
.csparam span={span}
.csparam stop_below={vdd/2 - span}
.csparam stop_above={vdd/2 + span}
.csparam step_below={-step}
.csparam step_above={step}
.csparam sign_below=-1
.csparam sign_above=1

Vdd vdd 0 {vdd}
Vin vin 0 {vdd/2}
Ibias vdd ibias {ibias}
* No clip current: MCL1 and MCL3 rest at 0 V, which keeps their copies on BP and BN off
Iclp vdd iclp 0
Icln vdd icln 0
Xdut vdd 0 vin a bp bn ibias iclp icln input_path

* RA on node A and a core on each of BP and BN, each through a 0 V probe
Vra a ra 0
Xra vdd 0 ra mos_resistor
Vbp bp core_p 0
Vbn bn core_n 0
Xcore_p core_p out 0 core_mirror
Xcore_n core_n out 0 core_mirror
Vout out 0 {out_level}

.control
save all
save @m.xdut.xmo1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmo3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmo3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmo6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmo6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmo6c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmo6c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmo9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmo9.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm9.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xm9.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmbi4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmbi4.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vdsat]

* Currents of RA and into each core at VREF +/- small and +/- large
alter vin dc = $&up_small
op
let ir_up_small = i(vra)
let into_bp_up_small = i(vbp)
let into_bn_up_small = i(vbn)
print ir_up_small into_bp_up_small into_bn_up_small

alter vin dc = $&down_small
op
let ir_down_small = i(vra)
let into_bp_down_small = i(vbp)
let into_bn_down_small = i(vbn)
print ir_down_small into_bp_down_small into_bn_down_small

alter vin dc = $&up_large
op
let ir_up_large = i(vra)
let into_bp_up_large = i(vbp)
let into_bn_up_large = i(vbn)
print ir_up_large into_bp_up_large into_bn_up_large

alter vin dc = $&down_large
op
let ir_down_large = i(vra)
let into_bp_down_large = i(vbp)
let into_bn_down_large = i(vbn)
print ir_down_large into_bp_down_large into_bn_down_large

* One sweep each way from VREF. Per device, below_<name> and above_<name> give the first offset
* at which |VDS| falls under |VDSAT|: 0 when it is out of saturation at VREF already, and span
* when it stays in saturation over the whole sweep.
foreach side below above
  let stop = stop_$side
  let increment = step_$side
  dc vin $&vref $&stop $&increment
  let offset = sign_$side * (v(vin) - vref)
  let m_mo1 = abs(@m.xdut.xmo1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmo1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_mo2 = abs(@m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmo2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_mo3 = abs(@m.xdut.xmo3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmo3.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mo6 = abs(@m.xdut.xmo6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmo6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_mo6c = abs(@m.xdut.xmo6c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmo6c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_mo9 = abs(@m.xdut.xmo9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmo9.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mc1 = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mc2 = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_m2 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat])
  let m_m6 = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat])
  let m_m7 = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m9 = abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__pfet_01v8[vdsat])
  let m_mbi4 = abs(@m.xdut.xmbi4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmbi4.msky130_fd_pr__pfet_01v8[vdsat])
  let m_mbi5 = abs(@m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vdsat])
  foreach name mo1 mo2 mo3 mo6 mo6c mo9 mc1 mc2 m2 m3 m6 m7 m9 mbi4 mbi5
    let margin = m_$name
    let {$side}_$name = span
    if margin[0] lt 0
      let {$side}_$name = 0
    else
      if vecmin(margin) lt 0
        meas dc leaves_{$side}_$name find offset when margin=0 fall=1
        let {$side}_$name = leaves_{$side}_$name
      end
    end
    print {$side}_$name
  end
end
.endc
.end
