* lcdbuf recovery after a {{ line_cap }}F panel line held at a rail is joined to OUT through {{ "%g" | format(line_ohm / 1000) }} kOhm, unity-gain connection
{% from "band.j2" import last_exit, ran_to, tail_pacer %}
{% set end_us = join_at_us + window_us %}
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

* panel line, held at VSS (rail=0) or VLCD (rail=1) until it is joined to OUT
vrail rail 0 {rail*vdd}
cline line 0 {{ line_cap }}
shold rail line hold_drive 0 ideal_switch
sjoin line joined join_drive 0 ideal_switch
rline joined out {{ "%g" | format(line_ohm / 1000) }}k
vhold_drive hold_drive 0 pulse(1 0 {{ "%g" | format(join_at_us - edge_us / 2) }}u {{ edge_us }}u {{ edge_us }}u {{ 2 * end_us }}u {{ 4 * end_us }}u)
vjoin_drive join_drive 0 pulse(0 1 {{ "%g" | format(join_at_us - edge_us / 2) }}u {{ edge_us }}u {{ edge_us }}u {{ 2 * end_us }}u {{ 4 * end_us }}u)
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Up to the tail the window runs at a largest step of {{ max_step_us }} us and its own error control. The fine steps
* begin {{ tail_lead_us }} us before the tail, so that the error the coarse steps leave in a fast ring dies out first.
{{ tail_pacer(tail_pace_hz, "%g" | format(tail_from_us - tail_lead_us)) }}

.control
set num_threads=1
tran {{ max_step_us }}u {{ end_us }}u 0 {{ max_step_us }}u

{{ ran_to("t_panel_us", end_us) }}
else
  meas tran rail_level find v(rail) at={{ join_at_us }}u
  meas tran supply_level find v(vlcd) at={{ join_at_us }}u
  if abs(rail_level) gt 1e-3 and abs(rail_level - supply_level) gt 1e-3
    echo "Error: t_panel_us not measured, the line is held at $&rail_level V, which is neither VSS nor VLCD"
  else
    * level and motion over the last {{ tail_us }} us
    meas tran inp_level find v(inp) at={{ end_us }}u
    meas tran out_level avg v(out) from={{ tail_from_us }}u to={{ end_us }}u
    meas tran tail_max max v(out) from={{ tail_from_us }}u to={{ end_us }}u
    meas tran tail_min min v(out) from={{ tail_from_us }}u to={{ end_us }}u
    let ripple_mv = 1e3*(tail_max - tail_min)
    let level_error = out_level - inp_level
    print ripple_mv

    * last exit from the band around INP after the joining
    let band = {{ band_fraction }}*inp_level
    {{ last_exit("panel", "inp_level", "band", join_at_us, end_us) | indent(4) }}
    let t_panel_us = panel_exit_us - {{ join_at_us }}

    if ripple_mv gt {{ ripple_mv }}
      echo "Error: t_panel_us not measured, OUT still moves by $&ripple_mv mV peak to peak over the last {{ tail_us }} us"
    else
      if abs(level_error) gt {{ level_tolerance }}
        echo "Error: t_panel_us not measured, OUT ends at $&out_level V, more than {{ level_tolerance }} V from INP"
      else
        if panel_exit_us le 0
          echo "Error: t_panel_us not measured, OUT never left the band, so the line did nothing"
        else
          print t_panel_us
        end
      end
    end
  end
end
.endc
.end
