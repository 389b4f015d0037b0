* lcdbuf 1% settling of {{ low }} V to {{ high }} V steps on INP, unity-gain connection
{% from "band.j2" import last_exit, ran_to %}
{% set step = high - low %}
{% set band = "%g" | format(band_fraction * step) %}
{% set level_tolerance = "%g" | format(level_fraction * step) %}
{% set fall_at_us = rise_at_us + window_us %}
{% set end_us = fall_at_us + window_us %}
{% set quiet_us = "%g" | format((1 - quiet_fraction) * window_us) %}
.param vdd={{ vdd }} cload={{ cload }}
{% include "setup.j2" %}
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. On the cell of the equation sizes some still stopped (settling at fs_m40,
* start-up from zero at tt and three cold corners), which a current tolerance below those nodes' currents and a
* tighter truncation tolerance (trtol = 1) let through, as in the other start-up benches.
.options reltol=1e-4 abstol=1e-15 trtol=1

vsupply vlcd 0 {vdd}
vinp inp 0 pulse({{ low }} {{ high }} {{ rise_at_us }}u {{ edge_us }}u {{ edge_us }}u {{ window_us - edge_us }}u {{ 3 * window_us }}u)
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran {{ max_step_us }}u {{ end_us + 10 }}u 0 {{ max_step_us }}u

{{ ran_to("t_settle_us", end_us + 10) }}
else
  * final levels at the end of each edge's window
  meas tran out_high find v(out) at={{ fall_at_us }}u
  meas tran out_low find v(out) at={{ end_us }}u

  * last exit from the band, each edge from its step
  {{ last_exit("rise", "out_high", band, rise_at_us, fall_at_us) | indent(2) }}
  {{ last_exit("fall", "out_low", band, fall_at_us, end_us) | indent(2) }}
  let t_rise_us = rise_exit_us - {{ rise_at_us }}
  let t_fall_us = fall_exit_us - {{ fall_at_us }}

  * OUT must reach INP, leave the band after the step and stay in it over the window's last part
  if abs(out_high - {{ high }}) gt {{ level_tolerance }} or abs(out_low - {{ low }}) gt {{ level_tolerance }}
    echo "Error: t_settle_us not measured, OUT ends the windows at $&out_high V and $&out_low V, more than {{ level_tolerance }} V from INP"
  else
    if t_rise_us le 0 or t_fall_us le 0
      echo "Error: t_settle_us not measured, OUT never left the band after a step"
    else
      if t_rise_us gt {{ quiet_us }} or t_fall_us gt {{ quiet_us }}
        echo "Error: t_settle_us not measured, OUT is outside the band later than {{ quiet_us }} us after a step"
      else
        print t_rise_us
        print t_fall_us
        if t_rise_us gt t_fall_us
          let t_settle_us = t_rise_us
        else
          let t_settle_us = t_fall_us
        end
        print t_settle_us
      end
    end
  end
end
.endc
.end
