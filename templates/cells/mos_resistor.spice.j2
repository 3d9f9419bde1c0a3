{% set a1 = devices.MA1 %}
{% set a2 = devices.MA2 %}
* mos_resistor: rendered by breve_sizer from templates/cells/mos_resistor.spice.j2 and the sizes file
* MA1 sits in an isolated p-well with its body on X
.subckt mos_resistor VDD VSS X
{% for unit in range(a1.units) %}
XMA1_{{ unit }} VDD VDD X X {{ kit[a1.model] }} W={{ (a1.w * a1.nf) | um }} L={{ a1.l | um }} nf={{ a1.nf }} {{ a1 | junctions }}
{% endfor %}
{% for unit in range(a2.units) %}
XMA2_{{ unit }} X X VSS VSS {{ kit[a2.model] }} W={{ (a2.w * a2.nf) | um }} L={{ a2.l | um }} nf={{ a2.nf }} {{ a2 | junctions }}
{% endfor %}
.ends mos_resistor
