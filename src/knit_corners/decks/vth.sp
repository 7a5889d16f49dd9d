* {{ device }} constant-current threshold over temperature, W {{ w }} um, L {{ l }} um, |Vds| {{ vds }} V
{% for name, value in model_parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for path in models %}
.include "{{ path }}"
{% endfor %}
.option seed=1

xm1 d g 0 0 sky130_fd_pr__{{ device }} w={{ w }} l={{ l }}
vd d 0 {{ polarity * vds }}
vg g 0 0

* The lowest currents of the sweep are far below the defaults' gmin and abstol
.option gmin=1e-18 abstol=1e-16 reltol=1e-6
.control
{% for run in runs %}
* {{ run.key }}: {{ run.temp }} C
option temp={{ run.temp }}
dc vg 0 {{ polarity * sweep_end }} {{ polarity * sweep_step }}
let {{ run.key }}_id = {{ -polarity }} * i(vd)
{% for k in range(points) %}
let {{ run.key }}_{{ k }} = {{ run.key }}_id[{{ k }}]
echo "{{ run.key }}_{{ k }} = ${{ '&' }}{{ run.key }}_{{ k }}"
{% endfor %}
op
let {{ run.key }}_vth = @m.xm1.msky130_fd_pr__{{ device }}[vth]
echo "{{ run.key }}_vth = ${{ '&' }}{{ run.key }}_vth"
destroy all
{% endfor %}
.endc
.end
