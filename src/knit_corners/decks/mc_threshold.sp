* nfet_01v8 threshold against each process parameter at one standard deviation, {{ process }} {{ vdd }} V, {{ temp }} C
{% for name, value in model_parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for block in model_blocks %}
{% if block.path %}
.include "{{ block.path }}"
{% else %}
* {{ block.source }} at its nominal values
{% for line in block.lines %}
{{ line }}
{% endfor %}
{% endif %}
{% endfor %}

.temp {{ temp }}
.option seed=1
xprobe probe_drain 0 0 0 sky130_fd_pr__nfet_01v8 {{ probe_size }}
vprobe probe_drain 0 {{ vdd }}

.option gmin={{ gmin | si }} abstol={{ abstol | si }} reltol=1e-6
.control
op
let nominal_vth = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
echo "nominal_vth = $&nominal_vth"
{% for parameter in parameters %}
{% for side, value in (("high", parameter.high), ("low", parameter.low)) %}
alterparam {{ parameter.name }}={{ value }}
reset
op
let {{ parameter.key }}_{{ side }}_vth = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
echo "{{ parameter.key }}_{{ side }}_vth = ${{ '&' }}{{ parameter.key }}_{{ side }}_vth"
{% endfor %}
alterparam {{ parameter.name }}={{ parameter.nominal }}
{% endfor %}
.endc
.end
