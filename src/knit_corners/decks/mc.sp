* {{ cell }} leakage Monte Carlo, {{ variation }} sample {{ sample }} of seed {{ seed }}, {{ process }} {{ vdd }} V
{% for name, value in model_parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for block in model_blocks %}
{% if block.path %}
.include "{{ block.path }}"
{% else %}
* {{ block.source }} with this sample's process draw
{% for line in block.lines %}
{{ line }}
{% endfor %}
{% endif %}
{% endfor %}

{{ subcircuit }}
.temp {{ temps[0] }}
.option seed={{ ngspice_seed }}
vvpwr VPWR 0 {{ vdd }}
vvpb VPB 0 {{ vdd }}
vvgnd VGND 0 0
vvnb VNB 0 0
{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 0
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

* threshold probe: one nfet_01v8 of the cell's own size, outside the cell's supplies
xprobe probe_drain 0 0 0 sky130_fd_pr__nfet_01v8 {{ probe_size }}
vprobe probe_drain 0 {{ vdd }}

.option gmin={{ gmin | si }} abstol={{ abstol | si }} reltol=1e-6 itl1=5000
.control
{% for temp in temps %}
{% set t = loop.index0 %}
option temp={{ temp }}
{% for state in states %}
* {{ state.when }} at {{ temp }} C
{% for pin, level in state.levels.items() %}
alter vin_{{ pin | lower }} dc = {{ level * vdd }}
{% endfor %}
op
let t{{ t }}_{{ state.key }}_power = -({{ vdd }} * i(vvpwr) + {{ vdd }} * i(vvpb){% for pin, level in state.levels.items() %} + {{ level * vdd }} * i(vin_{{ pin | lower }}){% endfor %})
echo "t{{ t }}_{{ state.key }}_power = ${{ '&' }}t{{ t }}_{{ state.key }}_power"
destroy all
{% endfor %}
let t{{ t }}_vth = @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
echo "t{{ t }}_vth = ${{ '&' }}t{{ t }}_vth"
{% endfor %}
.endc
.end
