{% macro disable_measure(key, hold, related, threshold, edge, start, stop, cut_off) %}
meas tran {{ key }}_i0 find i({{ hold }}) at={{ start | si }}
let {{ key }}_share = i({{ hold }}) / {{ key }}_i0
meas tran {{ key }}_ti when v({{ related }})={{ threshold }} {{ edge }}=1
meas tran {{ key }}_tf when {{ key }}_share={{ cut_off }} fall=1 td={{ start | si }}
meas tran {{ key }}_tl when {{ key }}_share={{ cut_off }} fall=last
meas tran {{ key }}_se find {{ key }}_share at={{ stop | si }}
{% endmacro %}
