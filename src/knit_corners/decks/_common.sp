{% for line in model_lines %}
{{ line }}
{% endfor %}

{{ subcircuit }}
.temp {{ temp }}
.option seed=1
{% for source, node, volts in supplies %}
{{ source }} {{ node }} 0 {{ volts }}
{% endfor %}
