* {{ cell }} input pin capacitance by small-signal admittance, {{ corner }}
{% include "_common.sp" %}
{% set input_high = vdd %}

{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 dc 0 ac 0
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
{% for pin in outputs %}
cload_{{ pin | lower }} {{ pin }} 0 {{ load_farad | si }}
{% endfor %}

.control
{% for probe in probes %}
* {{ probe.key }}: {{ probe.pin }} with {{ probe.state }}
{% for pin, level in probe.levels.items() %}
alter vin_{{ pin | lower }} dc = {{ level * input_high }}
alter vin_{{ pin | lower }} acmag = 0
{% endfor %}
alter vin_{{ probe.pin | lower }} acmag = 1
{% for bias in probe.biases %}
alter vin_{{ probe.pin | lower }} dc = {{ bias }}
ac lin 1 {{ frequency | si }} {{ frequency | si }}
let {{ probe.key }}_{{ loop.index0 }} = -imag(i(vin_{{ probe.pin | lower }})) / (2 * pi * {{ frequency | si }})
echo "{{ probe.key }}_{{ loop.index0 }} = ${{ '&' }}{{ probe.key }}_{{ loop.index0 }}"
destroy all
{% endfor %}
{% endfor %}
.endc
.end
