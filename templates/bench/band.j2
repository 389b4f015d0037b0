{% macro last_exit(prefix, target, band, start_us, end_us, signal="v(out)") -%}
* The exit lies between the last sample outside the band and the next one, where the distance to the band changes
* sign, so it is interpolated there and no longer moves with the step size.
let {{ prefix }}_beyond = abs({{ signal }} - ({{ target }})) - ({{ band }})
let {{ prefix }}_outside = (time ge {{ start_us }}e-6) and (time le {{ end_us }}e-6) and ({{ prefix }}_beyond gt 0)
let {{ prefix }}_exit_us = 0
if vecmax({{ prefix }}_outside) gt 0
  let {{ prefix }}_last = vecmax({{ prefix }}_outside*vector(length(time)))
  let {{ prefix }}_exit_us = time[{{ prefix }}_last]*1e6
  if {{ prefix }}_last lt length(time) - 1
    let {{ prefix }}_next_us = time[{{ prefix }}_last + 1]*1e6
    let {{ prefix }}_inside = {{ prefix }}_beyond[{{ prefix }}_last] - {{ prefix }}_beyond[{{ prefix }}_last + 1]
    if {{ prefix }}_next_us le {{ end_us }} and {{ prefix }}_inside gt 0
      let {{ prefix }}_exit_us = {{ prefix }}_exit_us + ({{ prefix }}_next_us - {{ prefix }}_exit_us)*{{ prefix }}_beyond[{{ prefix }}_last]/{{ prefix }}_inside
    end
  end
end
{%- endmacro %}

{% macro ran_to(figure, stop_us) -%}
* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt {{ stop_us - 0.001 }}
  echo "Error: {{ figure }} not measured, the transient stopped at $&stop_us us of {{ stop_us }} us"
{%- endmacro %}

{% macro tail_pacer(pace_hz, from_us) -%}
* Two sines in quadrature, each on 1 nF of their own, keep ngspice's truncation-error control at steps of a small
* fraction of their {{ "%g" | format(pace_hz) }} Hz period from {{ from_us }} us on, so that a ring over the tail is sampled finely.
* Breakpoints would do it too, but ngspice cuts the step to a tenth and the order to one after every breakpoint.
vpace_sin pace_sin 0 sin(0 1 {{ "%g" | format(pace_hz) }} {{ from_us }}u 0 0)
rpace_sin pace_sin pace_sin_c 1
cpace_sin pace_sin_c 0 1n
vpace_cos pace_cos 0 sin(0 1 {{ "%g" | format(pace_hz) }} {{ from_us }}u 0 90)
rpace_cos pace_cos pace_cos_c 1
cpace_cos pace_cos_c 0 1n
{%- endmacro %}
