* {{ cell }} {{ pin }} capacitance with the driver off ({{ state }}), {{ corner }}
{% include "_common.sp" %}
{% set input_high = vdd %}

{% for name, level in levels.items() %}
vin_{{ name | lower }} {{ name }} 0 {{ level * input_high }}
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
vout {{ pin }} 0 dc 0 ac 1 pulse(0 {{ vdd }} {{ start | si }} {{ ramp | si }} {{ ramp | si }} {{ width | si }} {{ (2 * stop) | si }})

.option reltol=1e-5 chgtol=1e-18 trtol=1
.control
* CHARGE OVER A RAMP UP AND DOWN
tran {{ step | si }} {{ end | si }} 0 {{ step | si }}
meas tran q_rise integ i(vout) from={{ start | si }} to={{ second | si }}
meas tran q_fall integ i(vout) from={{ second | si }} to={{ stop | si }}
echo "q_rise = $&q_rise"
echo "q_fall = $&q_fall"
destroy all

* SMALL-SIGNAL ADMITTANCE ACROSS THE SWING
{% for bias in biases %}
alter vout dc = {{ bias }}
ac lin 1 {{ frequency | si }} {{ frequency | si }}
let c_{{ loop.index0 }} = -imag(i(vout)) / (2 * pi * {{ frequency | si }})
echo "c_{{ loop.index0 }} = $&c_{{ loop.index0 }}"
destroy all
{% endfor %}
.endc
.end
