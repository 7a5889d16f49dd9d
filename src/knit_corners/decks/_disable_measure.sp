{% macro disable_measure(key, hold, related, threshold, edge, start, stop, level) %}
meas tran {{ key }}_i0 find i({{ hold }}) at={{ start | si }}
meas tran {{ key }}_ti when v({{ related }})={{ threshold }} {{ edge }}=1
let {{ key }}_share = i({{ hold }}) / {{ key }}_i0
let {{ key }}_charge = integ(i({{ hold }}))
meas tran {{ key }}_qe find {{ key }}_charge at={{ stop | si }}
meas tran {{ key }}_ie find i({{ hold }}) at={{ stop | si }}
let {{ key }}_rest = ({{ key }}_qe - {{ key }}_charge - {{ key }}_ie * ({{ stop | si }} - time)) * {{ key }}_i0 / abs({{ key }}_i0) / {{ level | si }}
meas tran {{ key }}_tf when {{ key }}_rest=1 fall=1 td={{ start | si }}
meas tran {{ key }}_tl when {{ key }}_rest=1 fall=last
meas tran {{ key }}_se find {{ key }}_share at={{ stop | si }}
{% endmacro %}
