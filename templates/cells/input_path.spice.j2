{% macro device(name, d, drain, gate, source, body) %}
{% for unit in range(d.units) %}
X{{ name }}{% if d.units > 1 %}_{{ unit }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ kit[d.model] }} W={{ (d.w * d.nf) | um }} L={{ d.l | um }} nf={{ d.nf }} {{ d | junctions }}
{% endfor %}
{% endmacro %}
* input_path: rendered by breve_sizer from templates/cells/input_path.spice.j2 and the sizes file
* Class-AB input follower: the OTA holds A at VIN through M2 (sink) and M3 (source), whose
* copies feed BP and BN; MK1 and MK2 catch BP and BN from below
{% set name = "input_path_loop" if loop_break | default(false) else "input_path" %}
{% if loop_break | default(false) %}
* MO2's gate is on its own pin FB, so a bench can break the follower's loop there
{% endif %}
.subckt {{ name }} VDD VSS VIN A BP BN IBIAS ICLP ICLN{% if loop_break | default(false) %} FB{% endif %}

* bias lines NB (IBIAS) and PB
{{ device("MBI1", devices.MBI1, "IBIAS", "IBIAS", "VSS", "VSS") }}
{{ device("MBI2", devices.MBI2, "PB", "IBIAS", "VSS", "VSS") }}
{{ device("MBI3", devices.MBI3, "PB", "PB", "VDD", "VDD") }}
{{ device("MBI4", devices.MBI4, "VBN", "PB", "VDD", "VDD") }}
{{ device("MBI5", devices.MBI5, "VBP", "IBIAS", "VSS", "VSS") }}
{{ device("MBI6", devices.MBI6, "VCP", "IBIAS", "VSS", "VSS") }}
* OTA: lvt pair, wide-swing cascoded PMOS mirrors, plain NMOS mirror
{{ device("MO3", devices.MO3, "TAIL", "IBIAS", "VSS", "VSS") }}
{{ device("MO1", devices.MO1, "D1", "VIN", "TAIL", "VSS") }}
{{ device("MO2", devices.MO2, "D2", "FB" if loop_break | default(false) else "A", "TAIL", "VSS") }}
{{ device("MO4", devices.MO4, "N4", "D1", "VDD", "VDD") }}
{{ device("MO4C", devices.MO4C, "D1", "VCP", "N4", "VDD") }}
{{ device("MO5", devices.MO5, "N5", "D2", "VDD", "VDD") }}
{{ device("MO5C", devices.MO5C, "D2", "VCP", "N5", "VDD") }}
{{ device("MO6", devices.MO6, "N6", "D2", "VDD", "VDD") }}
{{ device("MO6C", devices.MO6C, "Y", "VCP", "N6", "VDD") }}
{{ device("MO7", devices.MO7, "N7", "D1", "VDD", "VDD") }}
{{ device("MO7C", devices.MO7C, "D8", "VCP", "N7", "VDD") }}
{{ device("MO8", devices.MO8, "D8", "D8", "VSS", "VSS") }}
{{ device("MO9", devices.MO9, "X", "D8", "VSS", "VSS") }}
{{ device("MO10", devices.MO10, "VCP", "VCP", "VDD", "VDD") }}
* class-AB drive of node A and its control
{{ device("M2", devices.M2, "A", "X", "VSS", "VSS") }}
{{ device("M3", devices.M3, "A", "Y", "VDD", "VDD") }}
{{ device("MC1", devices.MC1, "Y", "VBN", "X", "VSS") }}
{{ device("MC2", devices.MC2, "X", "VBP", "Y", "VDD") }}
{{ device("MC3", devices.MC3, "S3", "S3", "VSS", "VSS") }}
{{ device("MC4", devices.MC4, "VBN", "VBN", "S3", "VSS") }}
{{ device("MC5", devices.MC5, "S5", "S5", "VDD", "VDD") }}
{{ device("MC6", devices.MC6, "VBP", "VBP", "S5", "VDD") }}
* loop compensation from A to X and Y
XCM1 A X {{ kit[capacitors.CM1.model] }} W={{ capacitors.CM1.w | um }} L={{ capacitors.CM1.l | um }}
XCM2 A Y {{ kit[capacitors.CM2.model] }} W={{ capacitors.CM2.w | um }} L={{ capacitors.CM2.l | um }}
* feeds
{{ device("M6", devices.M6, "BP", "Y", "VDD", "VDD") }}
{{ device("M7", devices.M7, "D7", "X", "VSS", "VSS") }}
{{ device("M8", devices.M8, "D7", "D7", "VDD", "VDD") }}
{{ device("M9", devices.M9, "BN", "D7", "VDD", "VDD") }}
* catches
{{ device("MK1", devices.MK1, "VDD", "G1", "BP", "VSS") }}
{{ device("MKA1", devices.MKA1, "G1", "BP", "VSS", "VSS") }}
{{ device("MKL1", devices.MKL1, "G1", "PB", "VDD", "VDD") }}
{{ device("MK2", devices.MK2, "VDD", "G2", "BN", "VSS") }}
{{ device("MKA2", devices.MKA2, "G2", "BN", "VSS", "VSS") }}
{{ device("MKL2", devices.MKL2, "G2", "PB", "VDD", "VDD") }}
* clip control: ICLP and ICLN into diodes, copies sink from BP and BN
{{ device("MCL1", devices.MCL1, "ICLP", "ICLP", "VSS", "VSS") }}
{{ device("MCL2", devices.MCL2, "BP", "ICLP", "VSS", "VSS") }}
{{ device("MCL3", devices.MCL3, "ICLN", "ICLN", "VSS", "VSS") }}
{{ device("MCL4", devices.MCL4, "BN", "ICLN", "VSS", "VSS") }}
.ends {{ name }}
