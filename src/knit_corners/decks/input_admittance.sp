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

* ngspice's default gmin of 1e-12 S sets the low-frequency plateau at -40 C (design review R78).
* abstol and reltol stay at their defaults: the leakage decks' values moved fa_1's means at
* ss_n40C_1v20 by less than 0.0001%
.option gmin={{ gmin | si }}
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
