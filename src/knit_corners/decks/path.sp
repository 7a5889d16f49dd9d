* {{ cell }} path, input {{ edge }}, {{ corner }}
{% include "_common.sp" %}

* TIES
{% for node, level in ties.items() %}
v{{ node | lower }} {{ node }} 0 {{ level * vdd }}
{% endfor %}

* INPUT RAMP
vin in 0 pwl(0 {{ start_level }} {{ start | si }} {{ start_level }} {{ (start + ramp) | si }} {{ end_level }})

* STAGES AND NETS
{% for stage in stages %}
{{ stage.instance }} {{ stage.nodes | join(" ") }} {{ stage.cell }}
{% if stage.net_farad %}
c{{ stage.net }} {{ stage.net }} 0 {{ stage.net_farad | si }}
{% endif %}
{% endfor %}

.option reltol=1e-4 chgtol=1e-18 trtol=1
.control
{% for run in runs %}
* {{ run.key }}: largest step {{ run.step | si }} s
tran {{ run.step | si }} {{ run.stop | si }} 0 {{ run.step | si }}
{% for net in nets %}
meas tran {{ run.key }}_t{{ net.index }} when v({{ net.name }})={{ net.threshold }} {{ net.edge }}=1
meas tran {{ run.key }}_w{{ net.index }} trig v({{ net.name }}) val={{ net.slew_points[0] }} {{ net.edge }}=1 targ v({{ net.name }}) val={{ net.slew_points[1] }} {{ net.edge }}=1
meas tran {{ run.key }}_e{{ net.index }} find v({{ net.name }}) at={{ run.settle | si }}
{% endfor %}
{% for net in nets %}
{% for suffix in ("t", "w", "e") %}
echo "{{ run.key }}_{{ suffix }}{{ net.index }} = ${{ "&" }}{{ run.key }}_{{ suffix }}{{ net.index }}"
{% endfor %}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
