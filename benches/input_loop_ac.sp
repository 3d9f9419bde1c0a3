* input_loop_ac: loop gain of the input follower, broken at MO2's gate by a voltage injection
* The caller sets ibias, vin and out_level besides vdd, and gives input_path_loop, the input path
* with MO2's gate on its own pin FB
Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Ibias vdd ibias {ibias}
Iclp vdd iclp 0
Icln vdd icln 0
Xdut vdd 0 vin a bp bn ibias iclp icln fb input_path_loop
Vinject fb a dc 0 ac 1

Xra vdd 0 a mos_resistor
Xcore_p bp out 0 core_mirror
Xcore_n bn out 0 core_mirror
Vout out 0 {out_level}

.control
op
ac dec 200 1e3 1e9
* T = -v(a) / v(fb); the margin is 180 degrees plus its phase where |T| falls through 1
let loop = -v(a) / v(fb)
let loop_db = real(db(loop))
let loop_phase = real(unwrap(cph(loop))) * 180 / pi
let freq = real(frequency)
let points = length(freq)
if loop_db[0] le 0
  echo "error: the loop gain is under 1 at the start of the sweep"
end
let index = 0
while (index lt points - 1) and (loop_db[index + 1] gt 0)
  let index = index + 1
end
if index ge points - 1
  echo "error: the loop gain stays over 1 in the sweep"
end
let fraction = loop_db[index] / (loop_db[index] - loop_db[index + 1])
let crossing_hz = freq[index] * (freq[index + 1] / freq[index]) ^ fraction
let phase_margin_deg = 180 + loop_phase[index] + fraction * (loop_phase[index + 1] - loop_phase[index])
let dc_gain_db = loop_db[0]
print crossing_hz phase_margin_deg dc_gain_db
.endc
.end
