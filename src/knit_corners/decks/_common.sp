{% for name, value in model_parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for path in models %}
.include "{{ path }}"
{% endfor %}

{{ subcircuit }}
.temp {{ temp }}
.option seed=1
vvpwr VPWR 0 {{ vdd }}
vvpb VPB 0 {{ vdd }}
vvgnd VGND 0 0
vvnb VNB 0 0
