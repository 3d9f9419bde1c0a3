{% macro device(name, d, drain, gate, source, body) %}
{% for unit in range(d.units) %}
X{{ name }}{% if d.units > 1 %}_{{ unit }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ kit[d.model] }} W={{ (d.w * d.nf) | um }} L={{ d.l | um }} nf={{ d.nf }} {{ d | junctions }}
{% endfor %}
{% endmacro %}
{% macro splitter(half, diode) %}
* {{ half }} half: two fingers of M20 into T{{ half }}, split over 32 cascodes that TRIM{{ half }}0 to 4 steer to S or to VDD
{{ device("M20T" ~ half, trim_fingers, "T" ~ half, diode, "VSS", "VSS") }}
{{ device("MCD" ~ half, cascode, "VDD", "VCT", "T" ~ half, "VSS") }}
{% for bit in bits %}
{% for copy in range(2 ** bit) %}
{{ device("MCS%s%d_%d" % (half, bit, copy), cascode, "S", "GS%s%d" % (half, bit), "T" ~ half, "VSS") }}
{{ device("MCK%s%d_%d" % (half, bit, copy), cascode, "VDD", "GD%s%d" % (half, bit), "T" ~ half, "VSS") }}
{% endfor %}
{{ device("MTIP%s%d" % (half, bit), switch_p, "TRIM%sB%d" % (half, bit), "TRIM%s%d" % (half, bit), "VDD", "VDD") }}
{{ device("MTIN%s%d" % (half, bit), switch_n, "TRIM%sB%d" % (half, bit), "TRIM%s%d" % (half, bit), "VSS", "VSS") }}
{{ device("MTSU%s%d" % (half, bit), switch_n, "GS%s%d" % (half, bit), "TRIM%s%d" % (half, bit), "VCT", "VSS") }}
{{ device("MTSD%s%d" % (half, bit), switch_n, "GS%s%d" % (half, bit), "TRIM%sB%d" % (half, bit), "VSS", "VSS") }}
{{ device("MTDU%s%d" % (half, bit), switch_n, "GD%s%d" % (half, bit), "TRIM%sB%d" % (half, bit), "VCT", "VSS") }}
{{ device("MTDD%s%d" % (half, bit), switch_n, "GD%s%d" % (half, bit), "TRIM%s%d" % (half, bit), "VSS", "VSS") }}
{% endfor %}
{% endmacro %}
{% set suffix = "_loop" if loop_break | default(false) else "" %}
{% set trim_fingers = {"model": devices.M20.model, "w": devices.M20.w, "l": devices.M20.l, "nf": trim.fingers, "units": 1} %}
{% set cascode = {"model": trim.cascode.model, "w": trim.cascode.w, "l": trim.cascode.l, "nf": 1, "units": 1} %}
{% set bias = {"model": trim.bias.model, "w": trim.bias.w, "l": trim.bias.l, "nf": trim.bias.nf, "units": 1} %}
{% set bias_copy = {"model": devices.MBI4.model, "w": devices.MBI4.w, "l": devices.MBI4.l, "nf": trim.bias.nf, "units": 1} %}
{% set switch_n = {"model": "nfet_01v8", "w": 0.42, "l": 0.15, "nf": 1, "units": 1} %}
{% set switch_p = {"model": "pfet_01v8", "w": 0.84, "l": 0.15, "nf": 1, "units": 1} %}
{% set bits = range(trim.bits) %}
* {{ cell }}: rendered by breve_sizer from templates/cells/rectifier.spice.j2 and the sizes file
{% include "cells/input_path.spice.j2" %}
* Full-wave rectifier: the input path feeds IR into BP (positive half) or -IR into BN, each core
* copies its half into the summing node S, and M23/M24 mirror the sum into RB at VOUT. VIN and
* VOUT are read against VREF, the null of the replica pair MR1/MR2.
{% if loop_break | default(false) %}
* The follower's loop is open at FB (MO2's gate), and node A is a pin, for the stability bench
{% endif %}
.subckt rectifier{{ suffix }} VDD VSS VIN VREF VOUT IBIAS ICLP ICLN {% for bit in bits %}TRIMP{{ bit }} {% endfor %}{% for bit in bits %}TRIMN{{ bit }} {% endfor %}{% if loop_break | default(false) %}A FB{% endif %}

Xinput VDD VSS VIN A BP BN IBIAS ICLP ICLN{% if loop_break | default(false) %} FB{% endif %} input_path{{ suffix }}
* input resistor RA
Xra VDD VSS A mos_resistor
* cores, each with its trim splitter (codes on DC levels at the pins)
Xcore_p BP S VSS core_mirror
Xcore_n BN S VSS core_mirror
* VCT, the splitters' cascode line: bias units from IBIAS into a diode of as many fingers
{{ device("MTB1", devices.MBI5, "PT", "IBIAS", "VSS", "VSS") }}
{{ device("MTB2", devices.MBI4, "PT", "PT", "VDD", "VDD") }}
{{ device("MTB3", bias_copy, "VCT", "PT", "VDD", "VDD") }}
{{ device("MTB4", bias, "VCT", "VCT", "VSS", "VSS") }}
{{ splitter("P", "BP") }}
{{ splitter("N", "BN") }}
* output mirror and the output resistor RB (MB1 in an isolated p-well, body on VOUT)
{{ device("M23", devices.M23, "S", "S", "VDD", "VDD") }}
{{ device("M24", devices.M24, "VOUT", "S", "VDD", "VDD") }}
{{ device("MB1", devices.MB1, "VDD", "VDD", "VOUT", "VOUT") }}
{{ device("MB2", devices.MB2, "VOUT", "VOUT", "VSS", "VSS") }}
* VREF replica (MR1 in an isolated p-well, body on VREF)
{{ device("MR1", devices.MR1, "VDD", "VDD", "VREF", "VREF") }}
{{ device("MR2", devices.MR2, "VREF", "VREF", "VSS", "VSS") }}
.ends rectifier{{ suffix }}
