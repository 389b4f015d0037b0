* lcdbuf recovery after a 1nF panel line held at a rail is joined to OUT through 10 kOhm, unity-gain connection
* generated from templates/bench/panel_switch.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65 cload=100p rail=1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. The pull edge at fs_85, 2 pF, to VLCD still stopped one, which a
* tighter truncation tolerance (trtol = 1) and a current tolerance below those nodes' currents let through.
.options reltol=1e-4 abstol=1e-15 trtol=1

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0
cload out 0 {cload}

* panel line, held at VSS (rail=0) or VLCD (rail=1) until it is joined to OUT
vrail rail 0 {rail*vdd}
cline line 0 1n
shold rail line hold_drive 0 ideal_switch
sjoin line joined join_drive 0 ideal_switch
rline joined out 10k
vhold_drive hold_drive 0 pulse(1 0 49.995u 0.01u 0.01u 700u 1400u)
vjoin_drive join_drive 0 pulse(0 1 49.995u 0.01u 0.01u 700u 1400u)
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Up to the tail the window runs at a largest step of 0.8 us and its own error control. The fine steps
* begin 10 us before the tail, so that the error the coarse steps leave in a fast ring dies out first.
* Two sines in quadrature, each on 1 nF of their own, keep ngspice's truncation-error control at steps of a small
* fraction of their 1e+06 Hz period from 290 us on, so that a ring over the tail is sampled finely.
* Breakpoints would do it too, but ngspice cuts the step to a tenth and the order to one after every breakpoint.
vpace_sin pace_sin 0 sin(0 1 1e+06 290u 0 0)
rpace_sin pace_sin pace_sin_c 1
cpace_sin pace_sin_c 0 1n
vpace_cos pace_cos 0 sin(0 1 1e+06 290u 0 90)
rpace_cos pace_cos pace_cos_c 1
cpace_cos pace_cos_c 0 1n

.control
set num_threads=1
tran 0.8u 350u 0 0.8u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 349.999
  echo "Error: t_panel_us not measured, the transient stopped at $&stop_us us of 350 us"
else
  meas tran rail_level find v(rail) at=50u
  meas tran supply_level find v(vlcd) at=50u
  if abs(rail_level) gt 1e-3 and abs(rail_level - supply_level) gt 1e-3
    echo "Error: t_panel_us not measured, the line is held at $&rail_level V, which is neither VSS nor VLCD"
  else
    * level and motion over the last 50 us
    meas tran inp_level find v(inp) at=350u
    meas tran out_level avg v(out) from=300u to=350u
    meas tran tail_max max v(out) from=300u to=350u
    meas tran tail_min min v(out) from=300u to=350u
    let ripple_mv = 1e3*(tail_max - tail_min)
    let level_error = out_level - inp_level
    print ripple_mv

    * last exit from the band around INP after the joining
    let band = 0.01*inp_level
    * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
    * sign, so it is interpolated there and no longer moves with the step size.
    let panel_beyond = abs(v(out) - (inp_level)) - (band)
    let panel_outside = (time ge 50e-6) and (time le 350e-6) and (panel_beyond gt 0)
    let panel_exit_us = 0
    if vecmax(panel_outside) gt 0
      let panel_last = vecmax(panel_outside*vector(length(time)))
      let panel_exit_us = time[panel_last]*1e6
      if panel_last lt length(time) - 1
        let panel_next_us = time[panel_last + 1]*1e6
        let panel_inside = panel_beyond[panel_last] - panel_beyond[panel_last + 1]
        if panel_next_us le 350 and panel_inside gt 0
          let panel_exit_us = panel_exit_us + (panel_next_us - panel_exit_us)*panel_beyond[panel_last]/panel_inside
        end
      end
    end
    let t_panel_us = panel_exit_us - 50

    if ripple_mv gt 2
      echo "Error: t_panel_us not measured, OUT still moves by $&ripple_mv mV peak to peak over the last 50 us"
    else
      if abs(level_error) gt 0.002
        echo "Error: t_panel_us not measured, OUT ends at $&out_level V, more than 0.002 V from INP"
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
