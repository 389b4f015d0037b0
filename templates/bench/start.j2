{% from "band.j2" import last_exit, ran_to %}
{% macro settle_after(full_us, end_us, stop_us, band_fraction, quiet_fraction) -%}
{% set quiet_us = "%g" | format(full_us + (1 - quiet_fraction) * (end_us - full_us)) %}
{{ ran_to("t_start_us", stop_us) }}
else
  * last exit from 1% of VLCD/3 after VLCD is at full value
  {{ last_exit("start", "v(vlcd)/3", "%g*v(vlcd)/3" | format(band_fraction), full_us, end_us) | indent(2) }}
  * A part that has not started is a measured failure, so its last exit stands as a lower bound past the row's bound.
  if start_exit_us gt {{ quiet_us }}
    echo "OUT is outside 1% of VLCD/3 later than {{ quiet_us }} us, so the start-up time below is a lower bound"
  end
  if start_exit_us lt {{ full_us }}
    let t_start_us = 0
  else
    let t_start_us = start_exit_us - {{ full_us }}
  end
  print t_start_us
end
{%- endmacro %}
