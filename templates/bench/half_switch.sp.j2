* lcdbias settling of V1 and V2 into {{ cload }} each after HALF rises (1/3 to 1/2 bias) and falls again
{% from "band.j2" import last_exit, ran_to %}
{% set rise_end_us = rise_at_us + window_us %}
{% set end_us = rise_end_us + window_us %}
{% set quiet_from = 1 - quiet_fraction %}
.param vdd={{ vdd }} cload={{ cload }}
{% include "setup.j2" %}
* as in the other transients of the buffer, whose stacked 10 um gates leave nanoamp internal nodes
.options {{ options }}

vsupply vlcd 0 {vdd}
vhalf half 0 pulse(0 {vdd} {{ rise_at_us }}u {{ edge_us }}u {{ edge_us }}u {{ window_us - edge_us }}u {{ 3 * window_us }}u)
xdut vlcd 0 half v1 v2 {{ cell }}
cload1 v1 0 {cload}
cload2 v2 0 {cload}

.control
set num_threads=1
tran {{ max_step_us }}u {{ end_us + 10 }}u 0 {{ max_step_us }}u

{{ ran_to("t_half_us", end_us + 10) }}
else
  * ideal levels of each state, from VLCD
  meas tran supply find v(vlcd) at={{ rise_at_us }}u
  let band = {{ band_fraction }}*supply/6
  let v1_half = supply/2
  let v2_half = supply/2
  let v1_third = supply/3
  let v2_third = 2*supply/3

  * last exit from the band, each level and edge counted from its HALF edge
{% for level in ("v1", "v2") %}
  {{ last_exit(level ~ "_rise", level ~ "_half", "band", rise_at_us, rise_end_us, "v(" ~ level ~ ")") | indent(2) }}
  {{ last_exit(level ~ "_fall", level ~ "_third", "band", rise_end_us, end_us, "v(" ~ level ~ ")") | indent(2) }}
  let t_{{ level }}_rise_us = {{ level }}_rise_exit_us - {{ rise_at_us }}
  let t_{{ level }}_fall_us = {{ level }}_fall_exit_us - {{ rise_end_us }}
  print t_{{ level }}_rise_us t_{{ level }}_fall_us
{% endfor %}

  * A level that is still outside the band over a window's last part has not settled, so it is not timed.
  let t_half_us = 0
  let late = 0
{% for name in ("t_v1_rise_us", "t_v1_fall_us", "t_v2_rise_us", "t_v2_fall_us") %}
  if {{ name }} gt {{ "%g" | format(quiet_from * window_us) }}
    let late = 1
  end
  if {{ name }} gt t_half_us
    let t_half_us = {{ name }}
  end
{% endfor %}
  if late gt 0
    echo "Error: t_half_us not measured, a level is outside the band later than {{ "%g" | format(quiet_from * window_us) }} us after HALF changes"
  else
    print t_half_us
  end
end
.endc
.end
