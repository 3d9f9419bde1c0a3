{% macro device(name, d, drain, gate, source, body) %}
{% for unit in range(d.units) %}
X{{ name }}{% if d.units > 1 %}_{{ unit }}{% endif %} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ kit[d.model] }} W={{ (d.w * d.nf) | um }} L={{ d.l | um }} nf={{ d.nf }} {{ d | junctions }}
{% endfor %}
{% endmacro %}
* input_path: rendered by breve_sizer from templates/cells/input_path.spice.j2 and the sizes file
* Class-AB current conveyor: the OTA holds A at VIN through M2 (sink) and M3 (source). Each feed
* is a source copy minus a sink copy, every drive device and copy cascoded on one gate line per
* type (VCN, VCP). MK1 and MK2 catch BP and BN from below.
{% set name = "input_path_loop" if loop_break | default(false) else "input_path" %}
{% if loop_break | default(false) %}
* MO2's gate is on its own pin FB, so a bench can break the follower's loop there
{% endif %}
.subckt {{ name }} VDD VSS VIN A BP BN IBIAS ICLP ICLN{% if loop_break | default(false) %} FB{% endif %}

* bias: IBIAS into MBI1, the PMOS line PB, and one unit into each gate line
{{ device("MBI1", devices.MBI1, "IBIAS", "IBIAS", "VSS", "VSS") }}
{{ device("MBI2", devices.MBI2, "PB", "IBIAS", "VSS", "VSS") }}
{{ device("MBI3", devices.MBI3, "PB", "PB", "VDD", "VDD") }}
{{ device("MBI4", devices.MBI4, "VBN", "PB", "VDD", "VDD") }}
{{ device("MBI5", devices.MBI5, "VBP", "IBIAS", "VSS", "VSS") }}
{{ device("MBI6", devices.MBI6, "VCO", "IBIAS", "VSS", "VSS") }}
{{ device("MBI7", devices.MBI7, "VCN", "PB", "VDD", "VDD") }}
{{ device("MBI8", devices.MBI8, "VCP", "IBIAS", "VSS", "VSS") }}
{{ device("MBI9", devices.MBI9, "VCNO", "PB", "VDD", "VDD") }}
* OTA: lvt pair, wide-swing cascoded lvt PMOS mirrors, cascoded NMOS mirror under X
{{ device("MO3", devices.MO3, "TAIL", "IBIAS", "VSS", "VSS") }}
{{ device("MO1", devices.MO1, "D1", "VIN", "TAIL", "VSS") }}
{{ device("MO2", devices.MO2, "D2", "FB" if loop_break | default(false) else "A", "TAIL", "VSS") }}
{{ device("MO4", devices.MO4, "N4", "D1", "VDD", "VDD") }}
{{ device("MO4C", devices.MO4C, "D1", "VCO", "N4", "VDD") }}
{{ device("MO5", devices.MO5, "N5", "D2", "VDD", "VDD") }}
{{ device("MO5C", devices.MO5C, "D2", "VCO", "N5", "VDD") }}
{{ device("MO6", devices.MO6, "N6", "D2", "VDD", "VDD") }}
{{ device("MO6C", devices.MO6C, "Y", "VCO", "N6", "VDD") }}
{{ device("MO7", devices.MO7, "N7", "D1", "VDD", "VDD") }}
{{ device("MO7C", devices.MO7C, "D8", "VCO", "N7", "VDD") }}
{{ device("MO8C", devices.MO8C, "D8", "VCNO", "N8", "VSS") }}
{{ device("MO8", devices.MO8, "N8", "D8", "VSS", "VSS") }}
{{ device("MO9C", devices.MO9C, "X", "VCNO", "N9", "VSS") }}
{{ device("MO9", devices.MO9, "N9", "D8", "VSS", "VSS") }}
{{ device("MO10", devices.MO10, "VCO", "VCO", "VDD", "VDD") }}
{{ device("MO11", devices.MO11, "VCNO", "VCNO", "VSS", "VSS") }}
* control pair from Y to X, and its replica stacks (cascoded replicas of M2 and M3)
{{ device("MC1", devices.MC1, "Y", "VBN", "X", "VSS") }}
{{ device("MC2", devices.MC2, "X", "VBP", "Y", "VDD") }}
{{ device("MC4", devices.MC4, "VBN", "VBN", "S3", "VSS") }}
{{ device("MC3C", devices.MC3C, "S3", "VCN", "N3", "VSS") }}
{{ device("MC3", devices.MC3, "N3", "S3", "VSS", "VSS") }}
{{ device("MC6", devices.MC6, "VBP", "VBP", "S5", "VDD") }}
{{ device("MC5C", devices.MC5C, "S5", "VCP", "P5", "VDD") }}
{{ device("MC5", devices.MC5, "P5", "S5", "VDD", "VDD") }}
* cascode gate lines of the drive and its copies
{{ device("MCN", devices.MCN, "VCN", "VCN", "VSS", "VSS") }}
{{ device("MCP", devices.MCP, "VCP", "VCP", "VDD", "VDD") }}
* drive of node A
{{ device("M2", devices.M2, "N2", "X", "VSS", "VSS") }}
{{ device("M2C", devices.M2C, "A", "VCN", "N2", "VSS") }}
{{ device("M3", devices.M3, "P3", "Y", "VDD", "VDD") }}
{{ device("M3C", devices.M3C, "A", "VCP", "P3", "VDD") }}
* positive feed: M6P sources a copy of M3 into BP, M6N sinks a copy of M2
{{ device("M6P", devices.M6P, "P6", "Y", "VDD", "VDD") }}
{{ device("M6PC", devices.M6PC, "BP", "VCP", "P6", "VDD") }}
{{ device("M6N", devices.M6N, "N6N", "X", "VSS", "VSS") }}
{{ device("M6NC", devices.M6NC, "BP", "VCN", "N6N", "VSS") }}
* negative feed: M2's copy M7N sources into BN through M8/M9, M3's copy M7P sinks from it through
* M10/M11, both mirrors cascoded on the same gate lines with each diode's gate on its cascode's drain
{{ device("M7N", devices.M7N, "N7N", "X", "VSS", "VSS") }}
{{ device("M7NC", devices.M7NC, "D9", "VCN", "N7N", "VSS") }}
{{ device("M8", devices.M8, "P8", "D9", "VDD", "VDD") }}
{{ device("M8C", devices.M8C, "D9", "VCP", "P8", "VDD") }}
{{ device("M9", devices.M9, "P9", "D9", "VDD", "VDD") }}
{{ device("M9C", devices.M9C, "BN", "VCP", "P9", "VDD") }}
{{ device("M7P", devices.M7P, "P7", "Y", "VDD", "VDD") }}
{{ device("M7PC", devices.M7PC, "D11", "VCP", "P7", "VDD") }}
{{ device("M10", devices.M10, "N10", "D11", "VSS", "VSS") }}
{{ device("M10C", devices.M10C, "D11", "VCN", "N10", "VSS") }}
{{ device("M11", devices.M11, "N11", "D11", "VSS", "VSS") }}
{{ device("M11C", devices.M11C, "BN", "VCN", "N11", "VSS") }}
* loop compensation from A to X and Y
XCM1 A X {{ kit[capacitors.CM1.model] }} W={{ capacitors.CM1.w | um }} L={{ capacitors.CM1.l | um }}
XCM2 A Y {{ kit[capacitors.CM2.model] }} W={{ capacitors.CM2.w | um }} L={{ capacitors.CM2.l | um }}
* catches: MK1 follows from VDD into the node, MKA senses the node and drives MK1's gate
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
