* input_path_op: operating point of the input path at VREF, and the drive's gate load at VREF + large
* The caller sets ibias, large and out_level besides vdd
.csparam up_large={vdd/2 + large}

Vdd vdd 0 {vdd}
Vin vin 0 {vdd/2}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Xdut vdd 0 vin a bp bn ibias iclp icln input_path

Xra vdd 0 a mos_resistor
Xcore_p bp out 0 core_mirror
Xcore_n bn out 0 core_mirror
Vout out 0 {out_level}

.control
save all
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xmc4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmo4c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmo4c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmo5c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xmo5c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xm3.msky130_fd_pr__pfet_01v8[cgg] @m.xdut.xm6.msky130_fd_pr__pfet_01v8[cgg]

op
let drive_sink_na = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]) * 1e9
let drive_source_na = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[id]) * 1e9
let mc1_ua = abs(@m.xdut.xmc1.msky130_fd_pr__nfet_01v8[id]) * 1e6
let mc2_ua = abs(@m.xdut.xmc2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let mc4_ua = abs(@m.xdut.xmc4.msky130_fd_pr__nfet_01v8[id]) * 1e6
let mc6_ua = abs(@m.xdut.xmc6.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let vbp_v = v(xdut.vbp)
let x_v = v(xdut.x)
let y_v = v(xdut.y)
let offset_mv = (v(vin) - v(a)) * 1000
let mbi5_margin_mv = (abs(@m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmbi5.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let mo4c_margin_mv = (abs(@m.xdut.xmo4c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmo4c.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let mo5c_margin_mv = (abs(@m.xdut.xmo5c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmo5c.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
print drive_sink_na drive_source_na mc1_ua mc2_ua mc4_ua mc6_ua
print vbp_v x_v y_v offset_mv mbi5_margin_mv mo4c_margin_mv mo5c_margin_mv

alter vin dc = $&up_large
op
let m3_cgg_ff = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8[cgg]) * 1e15
let m6_cgg_ff = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[cgg]) * 1e15
let y_large_v = v(xdut.y)
print m3_cgg_ff m6_cgg_ff y_large_v
.endc
.end
