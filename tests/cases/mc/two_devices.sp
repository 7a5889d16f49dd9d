* two identical nfet_01v8 side by side, {{ variation }}
{% for name, value in model_parameters.items() %}
.param {{ name }}={{ value }}
{% endfor %}
{% for block in model_blocks %}
{% if block.path %}
.include "{{ block.path }}"
{% else %}
{% for line in block.lines %}
{{ line }}
{% endfor %}
{% endif %}
{% endfor %}
.temp 27
.option seed={{ seed }}
xfirst first 0 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
xsecond second 0 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
vfirst first 0 1.8
vsecond second 0 1.8
.option gmin=1e-18 abstol=1e-16 reltol=1e-6
.control
op
let first_current = -i(vfirst)
let second_current = -i(vsecond)
echo "first_current = $&first_current"
echo "second_current = $&second_current"
.endc
.end
