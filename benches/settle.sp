* lcdbuf 1% settling of 1.1 V to 2.2 V steps on INP, unity-gain connection
* generated from templates/bench/settle.sp.j2 by abbuf.benches
.param vdd=3.3 cload=1n
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. On the cell of the equation sizes some still stopped (settling at fs_m40,
* start-up from zero at tt and three cold corners), which a current tolerance below those nodes' currents and a
* tighter truncation tolerance (trtol = 1) let through, as in the other start-up benches.
.options reltol=1e-4 abstol=1e-15 trtol=1

vsupply vlcd 0 {vdd}
vinp inp 0 pulse(1.1 2.2 100u 1u 1u 3999u 12000u)
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran 4u 8110u 0 4u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 8109.999
  echo "Error: t_settle_us not measured, the transient stopped at $&stop_us us of 8110 us"
else
  * final levels at the end of each edge's window
  meas tran out_high find v(out) at=4100u
  meas tran out_low find v(out) at=8100u

  * last exit from the band, each edge from its step
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let rise_beyond = abs(v(out) - (out_high)) - (0.011)
  let rise_outside = (time ge 100e-6) and (time le 4100e-6) and (rise_beyond gt 0)
  let rise_exit_us = 0
  if vecmax(rise_outside) gt 0
    let rise_last = vecmax(rise_outside*vector(length(time)))
    let rise_exit_us = time[rise_last]*1e6
    if rise_last lt length(time) - 1
      let rise_next_us = time[rise_last + 1]*1e6
      let rise_inside = rise_beyond[rise_last] - rise_beyond[rise_last + 1]
      if rise_next_us le 4100 and rise_inside gt 0
        let rise_exit_us = rise_exit_us + (rise_next_us - rise_exit_us)*rise_beyond[rise_last]/rise_inside
      end
    end
  end
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let fall_beyond = abs(v(out) - (out_low)) - (0.011)
  let fall_outside = (time ge 4100e-6) and (time le 8100e-6) and (fall_beyond gt 0)
  let fall_exit_us = 0
  if vecmax(fall_outside) gt 0
    let fall_last = vecmax(fall_outside*vector(length(time)))
    let fall_exit_us = time[fall_last]*1e6
    if fall_last lt length(time) - 1
      let fall_next_us = time[fall_last + 1]*1e6
      let fall_inside = fall_beyond[fall_last] - fall_beyond[fall_last + 1]
      if fall_next_us le 8100 and fall_inside gt 0
        let fall_exit_us = fall_exit_us + (fall_next_us - fall_exit_us)*fall_beyond[fall_last]/fall_inside
      end
    end
  end
  let t_rise_us = rise_exit_us - 100
  let t_fall_us = fall_exit_us - 4100

  * OUT must reach INP, leave the band after the step and stay in it over the window's last part
  if abs(out_high - 2.2) gt 0.055 or abs(out_low - 1.1) gt 0.055
    echo "Error: t_settle_us not measured, OUT ends the windows at $&out_high V and $&out_low V, more than 0.055 V from INP"
  else
    if t_rise_us le 0 or t_fall_us le 0
      echo "Error: t_settle_us not measured, OUT never left the band after a step"
    else
      if t_rise_us gt 3000 or t_fall_us gt 3000
        echo "Error: t_settle_us not measured, OUT is outside the band later than 3000 us after a step"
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
