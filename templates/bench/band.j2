{% macro last_exit(prefix, target, band, start_us, end_us) -%}
let {{ prefix }}_outside = (time ge {{ start_us }}e-6) and (time le {{ end_us }}e-6) and (abs(v(out) - ({{ target }})) gt {{ band }})
let {{ prefix }}_exit_us = vecmax({{ prefix }}_outside * time)*1e6
{%- endmacro %}

{% macro ran_to(figure, stop_us) -%}
* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt {{ stop_us - 0.001 }}
  echo "Error: {{ figure }} not measured, the transient stopped at $&stop_us us of {{ stop_us }} us"
{%- endmacro %}
