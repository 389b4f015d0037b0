* lcdbuf recovery after OUT is pulled to a rail through {{ "%g" | format(pull_ohm / 1000) }} kOhm for {{ pull_us }} us and released, unity-gain connection
{% from "band.j2" import last_exit, ran_to, tail_pacer %}
{% set release_us = pull_at_us + pull_us %}
{% set end_us = release_us + window_us %}
{% set tail_from_us = end_us - tail_us %}
{% set level_tolerance = "%g" | format(level_mv / 1000) %}
.param vdd={{ vdd }} vin={{ vin }} cload={{ cload }} rail={{ rail }}
{% include "setup.j2" %}
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. The pull edge at fs_85, 2 pF, to VLCD still stopped one, which a
* tighter truncation tolerance (trtol = 1) and a current tolerance below those nodes' currents let through.
.options reltol=1e-4 abstol=1e-15 trtol=1

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

* pull to VSS (rail=0) or VLCD (rail=1)
vrail rail 0 {rail*vdd}
rpull rail pulled {{ "%g" | format(pull_ohm / 1000) }}k
spull pulled out pull_drive 0 ideal_switch
vpull_drive pull_drive 0 pulse(0 1 {{ "%g" | format(pull_at_us - edge_us / 2) }}u {{ edge_us }}u {{ edge_us }}u {{ "%g" | format(pull_us - edge_us) }}u {{ 2 * end_us }}u)
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Up to the tail the window runs at a largest step of {{ max_step_us }} us and its own error control. The fine steps
* begin {{ tail_lead_us }} us before the tail, so that the error the coarse steps leave in a fast ring dies out first.
{{ tail_pacer(tail_pace_hz, "%g" | format(tail_from_us - tail_lead_us)) }}

.control
set num_threads=1
tran {{ max_step_us }}u {{ end_us }}u 0 {{ max_step_us }}u

{{ ran_to("t_release_us", end_us) }}
else
  meas tran rail_level find v(rail) at={{ pull_at_us }}u
  meas tran supply_level find v(vlcd) at={{ pull_at_us }}u
  if abs(rail_level) gt 1e-3 and abs(rail_level - supply_level) gt 1e-3
    echo "Error: t_release_us not measured, the pull goes to $&rail_level V, which is neither VSS nor VLCD"
  else
    * level and motion over the last {{ tail_us }} us
    meas tran inp_level find v(inp) at={{ end_us }}u
    meas tran out_level avg v(out) from={{ tail_from_us }}u to={{ end_us }}u
    meas tran tail_max max v(out) from={{ tail_from_us }}u to={{ end_us }}u
    meas tran tail_min min v(out) from={{ tail_from_us }}u to={{ end_us }}u
    let ripple_mv = 1e3*(tail_max - tail_min)
    let level_error = out_level - inp_level
    print ripple_mv

    * last exit from the band around INP, counted from the start of the pull
    let band = {{ band_fraction }}*inp_level
    {{ last_exit("release", "inp_level", "band", pull_at_us, end_us) | indent(4) }}
    let t_release_us = release_exit_us - {{ release_us }}

    if ripple_mv gt {{ ripple_mv }}
      echo "Error: t_release_us not measured, OUT still moves by $&ripple_mv mV peak to peak over the last {{ tail_us }} us"
    else
      if abs(level_error) gt {{ level_tolerance }}
        echo "Error: t_release_us not measured, OUT ends at $&out_level V, more than {{ level_tolerance }} V from INP"
      else
        if release_exit_us le 0
          echo "Error: t_release_us not measured, OUT never left the band, so the pull did nothing"
        else
          * OUT back in the band before the release counts as no time at all.
          if t_release_us lt 0
            let t_release_us = 0
          end
          print t_release_us
        end
      end
    end
  end
end
.endc
.end
