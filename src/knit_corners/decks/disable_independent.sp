* {{ cell }} {{ related }} to {{ output }} disable by the hold current, whole model library, {{ corner }}
.lib "{{ library }}" {{ process }}

{{ subcircuit }}
.temp {{ temp }}
vpwr VPWR 0 {{ vdd }}
vpb VPB 0 {{ vdd }}
vgnd VGND 0 0
vnb VNB 0 0

* INPUTS
{% for pin, level in levels.items() %}
vlevel_{{ pin | lower }} {{ pin }} 0 {{ level * vdd }}
{% endfor %}
venable {{ related }} 0 pulse({{ low }} {{ high }} {{ start | si }} {{ ramp | si }} {{ ramp | si }} 1 2)
xcell {{ ports | join(" ") }} {{ cell }}
cz {{ output }} 0 {{ load_farad | si }}
vz {{ output }} 0 {{ hold }}

.option reltol=1e-5 chgtol=1e-18
.control
* The hold current before the edge from its own operating point
op
let before = i(vz)
let cut = {{ cut_off }} * before
set cutoff = "$&cut"
echo "before = $&before"
tran {{ step | si }} {{ stop | si }} 0 {{ step | si }}
meas tran delay trig v({{ related }}) val={{ threshold }} {{ related_edge }}=1 targ i(vz) val=$cutoff {{ current_edge }}=1
echo "delay = $&delay"
.endc
.end
