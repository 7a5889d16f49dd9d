* {{ cell }} {{ related }} to {{ output }} {{ kind }}, {{ state }}, {{ corner }}
{% include "_common.sp" %}
{% from "_disable_measure.sp" import disable_measure %}
{% set input_high = vdd %}
{% set far = 0 if rail_high else vdd %}

* SIDE INPUTS
{% for pin, level in side.items() %}
vside_{{ pin | lower }} {{ pin }} 0 {{ level * input_high }}
{% endfor %}

* DRIVER, LOAD AND OUTPUT HOLD
vin {{ related }} 0 pwl(0 {{ start_level * input_high }} 1 {{ start_level * input_high }})
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 1f
{% if kind == "enable" %}
* A disabled output rests wherever leakage leaves it, so it is held at the far rail until the edge
vfar far 0 {{ far }}
vhold hold 0 pwl(0 1 1 1)
shold {{ output }} far hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.2 ron=10 roff=1e15
{% else %}
* The output is held by an ideal source, whose current is what the driver still delivers
vzhold {{ output }} 0 {{ hold_level }}
{% endif %}

{% if kind == "enable" %}
* reltol 1e-5 took twice the time points of 1e-4 and moved no delay or slew by more than 0.1%
.option reltol=1e-4 chgtol=1e-18 trtol=1
{% else %}
* The charge still to come falls slowly at slow slews, so its moment follows the solver's error:
* at tt_n40C_1v40, 1 to Z at slew 8.3 ns lay 28 ps (1.7%) at reltol 1e-4 from a run with a 1 ps step
.option reltol=1e-5 chgtol=1e-18 trtol=1
{% endif %}
.control
{% for point in points %}
* {{ point.key }}: slew {{ point.slew | si }} ns, load {{ point.load | si }} pF, external load {{ point.load_farad | si }} F
alter cload {{ point.load_farad | si }}
alter @vin[pwl] = [ 0 {{ start_level * input_high }} {{ point.start | si }} {{ start_level * input_high }} {{ (point.start + point.ramp) | si }} {{ (1 - start_level) * input_high }} {{ (2 * point.stop) | si }} {{ (1 - start_level) * input_high }} ]
{% if kind == "enable" %}
alter @vhold[pwl] = [ 0 1 {{ (point.start - release) | si }} 1 {{ point.start | si }} 0 {{ (2 * point.stop) | si }} 0 ]
{% endif %}
tran {{ point.step | si }} {{ point.end | si }} 0 {{ point.step | si }}
{% if kind == "enable" %}
meas tran {{ point.key }}_z0 find v({{ output }}) at={{ point.start | si }}
meas tran {{ point.key }}_d trig v({{ related }}) val={{ in_threshold }} {{ related_edge }}=1 targ v({{ output }}) val={{ out_threshold }} {{ output_edge }}=1
meas tran {{ point.key }}_s trig v({{ output }}) val={{ slew_points[0] }} {{ output_edge }}=1 targ v({{ output }}) val={{ slew_points[1] }} {{ output_edge }}=1
meas tran {{ point.key }}_e find v({{ output }}) at={{ point.stop | si }}
{% else %}
{{ disable_measure(point.key, "vzhold", related, in_threshold, related_edge, point.start, point.stop, level) }}
{% endif %}
{% for suffix in suffixes %}
echo "{{ point.key }}_{{ suffix }} = ${{ '&' }}{{ point.key }}_{{ suffix }}"
{% endfor %}
destroy all
{% endfor %}
.endc
.end
