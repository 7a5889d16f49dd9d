* {{ cell }} {{ related }} to {{ output }} delay and slew, {{ state }}, {{ corner }}
{% include "_common.sp" %}
{% set input_high = vdd %}

* SIDE INPUTS
{% for pin, level in side.items() %}
vside_{{ pin | lower }} {{ pin }} 0 {{ level * input_high }}
{% endfor %}

* DRIVER AND LOAD
vin {{ related }} 0 pulse(0 {{ input_high }} 10p 10p 10p 1n 1)
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 1f

* reltol 1e-5 took twice the time points of 1e-4 and moved no delay or slew by more than 0.1%
.option reltol=1e-4 chgtol=1e-18 trtol=1
* only the two measured nodes are kept, which cut fa_1's runs by 5% and changed no value
.save v({{ related }}) v({{ output }})
.control
{% for point in points %}
* {{ point.key }}: slew {{ point.slew | si }} ns, load {{ point.load | si }} pF
* Each edge starts from the operating point, because stack nodes left by an earlier edge still drift
alter cload {{ point.load_farad | si }}
{% if 1 in runs %}
alter @vin[pulse] = [ 0 {{ input_high }} {{ point.start | si }} {{ point.ramp | si }} {{ point.ramp | si }} 1 2 ]
tran {{ point.step | si }} {{ point.end | si }} 0 {{ point.step | si }}
meas tran {{ point.key }}_d1 trig v({{ related }}) val={{ in_rise }} rise=1 targ v({{ output }}) val={{ out_first }} {{ first }}=1
meas tran {{ point.key }}_s1 trig v({{ output }}) val={{ slew_first[0] }} {{ first }}=1 targ v({{ output }}) val={{ slew_first[1] }} {{ first }}=1
meas tran {{ point.key }}_e1 find v({{ output }}) at={{ point.stop | si }}
{% for suffix in ("d1", "s1", "e1") %}
echo "{{ point.key }}_{{ suffix }} = ${{ '&' }}{{ point.key }}_{{ suffix }}"
{% endfor %}
destroy all
{% endif %}
{% if 2 in runs %}
alter @vin[pulse] = [ {{ input_high }} 0 {{ point.start | si }} {{ point.ramp | si }} {{ point.ramp | si }} 1 2 ]
tran {{ point.step | si }} {{ point.end | si }} 0 {{ point.step | si }}
meas tran {{ point.key }}_d2 trig v({{ related }}) val={{ in_fall }} fall=1 targ v({{ output }}) val={{ out_second }} {{ second }}=1
meas tran {{ point.key }}_s2 trig v({{ output }}) val={{ slew_second[0] }} {{ second }}=1 targ v({{ output }}) val={{ slew_second[1] }} {{ second }}=1
meas tran {{ point.key }}_e2 find v({{ output }}) at={{ point.stop | si }}
{% for suffix in ("d2", "s2", "e2") %}
echo "{{ point.key }}_{{ suffix }} = ${{ '&' }}{{ point.key }}_{{ suffix }}"
{% endfor %}
destroy all
{% endif %}
{% endfor %}
.endc
.end
