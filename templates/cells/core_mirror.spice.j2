{% set diode = devices.M19 %}
{% set output = devices.M20 %}
* core_mirror: rendered by breve_sizer from templates/cells/core_mirror.spice.j2 and the sizes file
* Dummies are drawn with every terminal on VSS and are left out here
.subckt core_mirror IN OUT VSS
{% for unit in range(diode.units) %}
XM19_{{ unit }} IN IN VSS VSS {{ kit[diode.model] }} W={{ (diode.w * diode.nf) | um }} L={{ diode.l | um }} nf={{ diode.nf }} {{ diode | junctions }}
{% endfor %}
{% for unit in range(output.units) %}
XM20_{{ unit }} OUT IN VSS VSS {{ kit[output.model] }} W={{ (output.w * output.nf) | um }} L={{ output.l | um }} nf={{ output.nf }} {{ output | junctions }}
{% endfor %}
.ends core_mirror
