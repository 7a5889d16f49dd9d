* {{ cell }} input pin capacitance, {{ corner }}
{% include "_common.sp" %}
{% set input_high = vdd %}

{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 pulse(0 0 0 1n 1n 1n 1)
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
{% for pin in outputs %}
cload_{{ pin | lower }} {{ pin }} 0 {{ load_farad | si }}
{% endfor %}

.option reltol=1e-5 chgtol=1e-18 trtol=1
.control
{% for probe in probes %}
* {{ probe.key }}: {{ probe.pin }} with {{ probe.state }}
{% for pin, level in probe.levels.items() %}
alter @vin_{{ pin | lower }}[pulse] = [ {{ level * input_high }} {{ level * input_high }} 0 1n 1n 1n 1 ]
{% endfor %}
alter @vin_{{ probe.pin | lower }}[pulse] = [ 0 {{ input_high }} {{ start | si }} {{ ramp | si }} {{ ramp | si }} {{ width | si }} {{ (2 * stop) | si }} ]
tran {{ step | si }} {{ end | si }} 0 {{ step | si }}
meas tran {{ probe.key }}_qr integ i(vin_{{ probe.pin | lower }}) from={{ start | si }} to={{ second | si }}
meas tran {{ probe.key }}_qf integ i(vin_{{ probe.pin | lower }}) from={{ second | si }} to={{ stop | si }}
meas tran {{ probe.key }}_tr integ i(vin_{{ probe.pin | lower }}) from={{ (second - tail) | si }} to={{ second | si }}
meas tran {{ probe.key }}_tf integ i(vin_{{ probe.pin | lower }}) from={{ (stop - tail) | si }} to={{ stop | si }}
echo "{{ probe.key }}_qr = ${{ '&' }}{{ probe.key }}_qr"
echo "{{ probe.key }}_tr = ${{ '&' }}{{ probe.key }}_tr"
echo "{{ probe.key }}_tf = ${{ '&' }}{{ probe.key }}_tf"
echo "{{ probe.key }}_qf = ${{ '&' }}{{ probe.key }}_qf"
destroy all
* static input current over the swing, side inputs and loads as in the ramps
dc vin_{{ probe.pin | lower }} 0 {{ sweep_end }} {{ sweep_step }}
let {{ probe.key }}_count = length(i(vin_{{ probe.pin | lower }}))
let {{ probe.key }}_last = v({{ probe.pin }})[{{ sweep_points - 1 }}]
echo "{{ probe.key }}_count = ${{ '&' }}{{ probe.key }}_count"
echo "{{ probe.key }}_last = ${{ '&' }}{{ probe.key }}_last"
{% for k in range(sweep_points) %}
let {{ probe.key }}_i{{ k }} = i(vin_{{ probe.pin | lower }})[{{ k }}]
echo "{{ probe.key }}_i{{ k }} = ${{ '&' }}{{ probe.key }}_i{{ k }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
