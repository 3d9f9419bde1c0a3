* trim_code: rendered by breve_sizer from templates/benches/trim_code.param.j2 and the sizes file
* The nominal trim code of both halves as one level a bit, 1 for VDD and 0 for VSS, LSB first
.param trim_code={{ trim.nominal_code }}
{% for level in levels %}
.param trimp{{ loop.index0 }}={{ level }} trimn{{ loop.index0 }}={{ level }}
{% endfor %}
