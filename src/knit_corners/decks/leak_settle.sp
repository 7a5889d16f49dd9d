* {{ cell }} leakage of {{ when }} by a settling transient at {{ corner }}
{% include "_common.sp" %}

{% for pin in inputs %}
vin_{{ pin | lower }} {{ pin }} 0 {{ levels[pin] * vdd }}
{% endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

* Newton fails at this corner itself: the stack nodes carry about 1e-18 A through about 1e-16 S,
* below what its voltage test resolves (design review R76). The transient starts from the cell's
* own operating point at {{ start_temp }} C: its first point holds every node at that voltage, so
* that the devices' inner nodes start where they belong, and it runs at the corner's temperature
* until it settles. It runs one output step past its last measurement.
.ic
{% for node in nodes %}
+ v({{ node.name }})={{ node.start }}
{% endfor %}

* Newton's voltage test at each step: at 1 uV a step took 27 iterations on a221oi_1 (design review R76)
.option gmin={{ gmin | si }} abstol={{ abstol | si }} reltol=1e-6 vntol={{ vntol | si }} method=gear
.control
{% for name, source in sources.items() %}
save i({{ source }})
{% endfor %}
{% for node in nodes %}
save v({{ node.name }})
{% endfor %}
{% for device in devices %}
{% for quantity in device_quantities %}
save @{{ device.path }}[{{ quantity }}]
{% endfor %}
{% endfor %}
tran {{ step | si }} {{ (stop + step) | si }}
{% for at in times %}
* {{ at.key }}: at {{ at.time | si }} s
{% for name, source in sources.items() %}
meas tran m_{{ at.key }}_{{ name }} find i({{ source }}) at={{ at.time | si }}
echo "{{ at.key }}_{{ name }}_current = ${{ '&' }}m_{{ at.key }}_{{ name }}"
{% endfor %}
{% for device in devices %}
{% for quantity in device_quantities %}
meas tran m_{{ at.key }}_{{ device.key }}_{{ quantity }} find @{{ device.path }}[{{ quantity }}] at={{ at.time | si }}
echo "{{ at.key }}_{{ device.key }}_{{ quantity }} = ${{ '&' }}m_{{ at.key }}_{{ device.key }}_{{ quantity }}"
{% endfor %}
{% endfor %}
{% for node in nodes %}
meas tran m_{{ at.key }}_{{ node.key }} find v({{ node.name }}) at={{ at.time | si }}
echo "{{ at.key }}_{{ node.key }} = ${{ '&' }}m_{{ at.key }}_{{ node.key }}"
{% endfor %}
{% endfor %}
.endc
.end
