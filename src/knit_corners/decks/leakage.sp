* {{ cell }} leakage by input state, {{ corner }}
{% include "_common.sp" %}
{% set input_high = vdd %}

{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 0
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

* At -40 C the default gmin and abstol are larger than the currents that the devices leak
* On extracted netlists Newton needs up to some thousand iterations from the first guess (nor4b_2,
* A&B&C&!D_N), where the gmin and source steppings fail and the transient-op fallback gives nonsense
.option gmin={{ gmin | si }} abstol={{ abstol | si }} reltol=1e-6 itl1=5000
.control
{% for state in states %}
* {{ state.key }}: {{ state.when }}
{% for pin, level in state.levels.items() %}
alter vin_{{ pin | lower }} dc = {{ level * input_high }}
{% endfor %}
op
let {{ state.key }}_power = -({% for source in power_sources %}{{ vdd }} * i({{ source }}) + {% endfor %}0{% for pin, level in state.levels.items() %} + {{ level * input_high }} * i(vin_{{ pin | lower }}){% endfor %})
echo "{{ state.key }}_power = ${{ '&' }}{{ state.key }}_power"
destroy all
{% endfor %}
.endc
.end
