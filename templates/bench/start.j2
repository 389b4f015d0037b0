{% from "band.j2" import last_exit, ran_to %}
{% macro settle_after(full_us, end_us, stop_us, band_fraction, quiet_fraction) -%}
{% set quiet_us = "%g" | format(full_us + (1 - quiet_fraction) * (end_us - full_us)) %}
{{ ran_to("t_start_us", stop_us) }}
else
  * last exit from 1% of VLCD/3 after VLCD is at full value
  {{ last_exit("start", "v(vlcd)/3", "%g*v(vlcd)/3" | format(band_fraction), full_us, end_us) | indent(2) }}
  if start_exit_us gt {{ quiet_us }}
    echo "Error: t_start_us not measured, OUT is outside 1% of VLCD/3 later than {{ quiet_us }} us"
  else
    if start_exit_us lt {{ full_us }}
      let t_start_us = 0
    else
      let t_start_us = start_exit_us - {{ full_us }}
    end
    print t_start_us
  end
end
{%- endmacro %}
