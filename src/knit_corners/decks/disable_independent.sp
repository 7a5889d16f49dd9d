* {{ cell }} {{ related }} to {{ output }} disable by the charge still to come, whole model library, {{ corner }}
{% for line in library %}
{{ line }}
{% endfor %}

{{ subcircuit }}
.temp {{ temp }}
{% for source, node, volts in supplies %}
{{ source[1:] }} {{ node }} 0 {{ volts }}
{% endfor %}

* INPUTS
{% for pin, level in levels.items() %}
vlevel_{{ pin | lower }} {{ pin }} 0 {{ level * vdd }}
{% endfor %}
venable {{ related }} 0 pulse({{ low }} {{ high }} {{ start | si }} {{ ramp | si }} {{ ramp | si }} 1 2)
xcell {{ ports | join(" ") }} {{ cell }}
cz {{ output }} 0 {{ load_farad | si }}
vz {{ output }} 0 {{ hold }}

.option reltol=1e-5 chgtol=1e-18
.control
* The hold current before the edge from its own operating point
op
let before = i(vz)
echo "before = $&before"
* The op plot's vectors are gone once tran runs, so the sense goes over as a variable
let sense = before / abs(before)
set sense = "$&sense"
* The run goes two steps past the window, since ngspice finds no value at the very end
tran {{ step | si }} {{ (stop + 2 * step) | si }} 0 {{ step | si }}
meas tran threshold when v({{ related }})={{ threshold }} {{ related_edge }}=1
meas tran settled find i(vz) at={{ stop | si }}

* Bisection on the charge that .meas integrates from a trial time to the end, apart from the char
* deck's integral of the whole waveform
let low = {{ start | si }}
let high = {{ stop | si }}
repeat {{ halvings }}
  let middle = (low + high) / 2
  meas tran tail integ i(vz) from=$&middle to={{ stop | si }}
  let rest = $sense * (tail - settled * ({{ stop | si }} - middle))
  if rest > {{ level | si }}
    let low = middle
  else
    let high = middle
  end
end
let delay = middle - threshold
echo "moment = $&middle"
echo "delay = $&delay"
.endc
.end
