* {{ cell }} leakage by input state and temperature, {{ process }} {{ vdd }} V
{% include "_common.sp" %}

{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 0
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}
{% for source, node, volts in held %}
* {{ node }} held at a rail, where a solution left it outside (design review K3)
{{ source }} {{ node }} 0 {{ volts }}
{% endfor %}

* At -40 C the default gmin and abstol are larger than the currents that the devices leak
* On extracted netlists Newton needs up to some thousand iterations from the first guess (nor4b_2,
* A&B&C&!D_N), where the gmin and source steppings fail and the transient-op fallback gives nonsense
.option gmin={{ gmin | si }} abstol={{ abstol | si }} reltol=1e-6 itl1=5000
.control
{% for run in runs %}
* {{ run.key }}: {{ run.when }} at {{ run.temp }} C
option temp={{ run.temp }}
option gmin={{ (run.gmin or gmin) | si }}
{% for pin, level in run.levels.items() %}
alter vin_{{ pin | lower }} dc = {{ level * vdd }}
{% endfor %}
op
{% for name, source in sources.items() %}
let {{ run.key }}_{{ name }}_current = i({{ source }})
echo "{{ run.key }}_{{ name }}_current = ${{ '&' }}{{ run.key }}_{{ name }}_current"
{% endfor %}
{% for device in devices if split %}
{% for quantity in device_quantities %}
let {{ run.key }}_{{ device.key }}_{{ quantity }} = @{{ device.path }}[{{ quantity }}]
echo "{{ run.key }}_{{ device.key }}_{{ quantity }} = ${{ '&' }}{{ run.key }}_{{ device.key }}_{{ quantity }}"
{% endfor %}
{% endfor %}
{% for node in nodes %}
let {{ run.key }}_{{ node.key }} = v({{ node.name }})
echo "{{ run.key }}_{{ node.key }} = ${{ '&' }}{{ run.key }}_{{ node.key }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
