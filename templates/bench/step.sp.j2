* lcdbuf overshoot of {{ step_mv }} mV steps on INP, unity-gain connection
{% from "band.j2" import ran_to %}
{% set step = step_mv / 1000 %}
{% set fall_at_us = rise_at_us + window_us %}
{% set end_us = fall_at_us + window_us %}
{% set quiet_start_us = (1 - quiet_fraction) * window_us %}
{% set level_tolerance = "%g" | format(level_mv / 1000) %}
{% set motion_tolerance = "%g" | format(motion_fraction * step) %}
.param vdd={{ vdd }} vin={{ vin }} cload={{ cload }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 pulse({vin} {vin+{{ "%g" | format(step) }}} {{ rise_at_us }}u {{ edge_us }}u {{ edge_us }}u {{ window_us - edge_us }}u {{ 3 * window_us }}u)
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran {{ max_step_us }}u {{ end_us + 10 }}u 0 {{ max_step_us }}u

{{ ran_to("overshoot_pct", end_us + 10) }}
else
  * final levels and input levels at the end of each edge's window
  meas tran out_high find v(out) at={{ fall_at_us }}u
  meas tran out_low find v(out) at={{ end_us }}u
  meas tran inp_high find v(inp) at={{ fall_at_us }}u
  meas tran inp_low find v(inp) at={{ end_us }}u

  * peak beyond the final level, each edge from its step
  meas tran rise_peak max v(out) from={{ rise_at_us }}u to={{ fall_at_us }}u
  meas tran fall_peak min v(out) from={{ fall_at_us }}u to={{ end_us }}u

  * movement over the last part of each window
  meas tran rise_tail_max max v(out) from={{ "%g" | format(rise_at_us + quiet_start_us) }}u to={{ fall_at_us }}u
  meas tran rise_tail_min min v(out) from={{ "%g" | format(rise_at_us + quiet_start_us) }}u to={{ fall_at_us }}u
  meas tran fall_tail_max max v(out) from={{ "%g" | format(fall_at_us + quiet_start_us) }}u to={{ end_us }}u
  meas tran fall_tail_min min v(out) from={{ "%g" | format(fall_at_us + quiet_start_us) }}u to={{ end_us }}u
  let rise_motion = rise_tail_max - rise_tail_min
  let fall_motion = fall_tail_max - fall_tail_min

  * A loop that still rings at the end of a window has no final level and gets no figure.
  if abs(out_high - inp_high) gt {{ level_tolerance }} or abs(out_low - inp_low) gt {{ level_tolerance }}
    echo "Error: overshoot_pct not measured, OUT ends the windows at $&out_high V and $&out_low V, more than {{ level_tolerance }} V from INP"
  else
    if rise_motion gt {{ motion_tolerance }} or fall_motion gt {{ motion_tolerance }}
      echo "Error: overshoot_pct not measured, OUT still moves by $&rise_motion V and $&fall_motion V over the last {{ "%g" | format(quiet_fraction * window_us) }} us of the windows"
    else
      let overshoot_rise_pct = 100 * (rise_peak - out_high) / {{ "%g" | format(step) }}
      let overshoot_fall_pct = 100 * (out_low - fall_peak) / {{ "%g" | format(step) }}
      print overshoot_rise_pct
      print overshoot_fall_pct
      if overshoot_rise_pct gt overshoot_fall_pct
        let overshoot_pct = overshoot_rise_pct
      else
        let overshoot_pct = overshoot_fall_pct
      end
      print overshoot_pct
    end
  end
end
.endc
.end
