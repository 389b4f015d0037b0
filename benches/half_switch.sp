* lcdbias settling of V1 and V2 into 1n each after HALF rises (1/3 to 1/2 bias) and falls again
* generated from templates/bench/half_switch.sp.j2 by abbuf.benches
.param vdd=3.3 cload=1n
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbias.spice
* as in the other transients of the buffer, whose stacked 10 um gates leave nanoamp internal nodes
.options reltol=1e-4 abstol=1e-15 trtol=1 cshunt=1e-15 klu

vsupply vlcd 0 {vdd}
vhalf half 0 pulse(0 {vdd} 100u 1u 1u 1999u 6000u)
xdut vlcd 0 half v1 v2 lcdbias
cload1 v1 0 {cload}
cload2 v2 0 {cload}

.control
set num_threads=1
tran 4u 4110u 0 4u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 4109.999
  echo "Error: t_half_us not measured, the transient stopped at $&stop_us us of 4110 us"
else
  * ideal levels of each state, from VLCD
  meas tran supply find v(vlcd) at=100u
  let band = 0.01*supply/6
  let v1_half = supply/2
  let v2_half = supply/2
  let v1_third = supply/3
  let v2_third = 2*supply/3

  * last exit from the band, each level and edge counted from its HALF edge
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let v1_rise_beyond = abs(v(v1) - (v1_half)) - (band)
  let v1_rise_outside = (time ge 100e-6) and (time le 2100e-6) and (v1_rise_beyond gt 0)
  let v1_rise_exit_us = 0
  if vecmax(v1_rise_outside) gt 0
    let v1_rise_last = vecmax(v1_rise_outside*vector(length(time)))
    let v1_rise_exit_us = time[v1_rise_last]*1e6
    if v1_rise_last lt length(time) - 1
      let v1_rise_next_us = time[v1_rise_last + 1]*1e6
      let v1_rise_inside = v1_rise_beyond[v1_rise_last] - v1_rise_beyond[v1_rise_last + 1]
      if v1_rise_next_us le 2100 and v1_rise_inside gt 0
        let v1_rise_exit_us = v1_rise_exit_us + (v1_rise_next_us - v1_rise_exit_us)*v1_rise_beyond[v1_rise_last]/v1_rise_inside
      end
    end
  end
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let v1_fall_beyond = abs(v(v1) - (v1_third)) - (band)
  let v1_fall_outside = (time ge 2100e-6) and (time le 4100e-6) and (v1_fall_beyond gt 0)
  let v1_fall_exit_us = 0
  if vecmax(v1_fall_outside) gt 0
    let v1_fall_last = vecmax(v1_fall_outside*vector(length(time)))
    let v1_fall_exit_us = time[v1_fall_last]*1e6
    if v1_fall_last lt length(time) - 1
      let v1_fall_next_us = time[v1_fall_last + 1]*1e6
      let v1_fall_inside = v1_fall_beyond[v1_fall_last] - v1_fall_beyond[v1_fall_last + 1]
      if v1_fall_next_us le 4100 and v1_fall_inside gt 0
        let v1_fall_exit_us = v1_fall_exit_us + (v1_fall_next_us - v1_fall_exit_us)*v1_fall_beyond[v1_fall_last]/v1_fall_inside
      end
    end
  end
  let t_v1_rise_us = v1_rise_exit_us - 100
  let t_v1_fall_us = v1_fall_exit_us - 2100
  print t_v1_rise_us t_v1_fall_us
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let v2_rise_beyond = abs(v(v2) - (v2_half)) - (band)
  let v2_rise_outside = (time ge 100e-6) and (time le 2100e-6) and (v2_rise_beyond gt 0)
  let v2_rise_exit_us = 0
  if vecmax(v2_rise_outside) gt 0
    let v2_rise_last = vecmax(v2_rise_outside*vector(length(time)))
    let v2_rise_exit_us = time[v2_rise_last]*1e6
    if v2_rise_last lt length(time) - 1
      let v2_rise_next_us = time[v2_rise_last + 1]*1e6
      let v2_rise_inside = v2_rise_beyond[v2_rise_last] - v2_rise_beyond[v2_rise_last + 1]
      if v2_rise_next_us le 2100 and v2_rise_inside gt 0
        let v2_rise_exit_us = v2_rise_exit_us + (v2_rise_next_us - v2_rise_exit_us)*v2_rise_beyond[v2_rise_last]/v2_rise_inside
      end
    end
  end
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let v2_fall_beyond = abs(v(v2) - (v2_third)) - (band)
  let v2_fall_outside = (time ge 2100e-6) and (time le 4100e-6) and (v2_fall_beyond gt 0)
  let v2_fall_exit_us = 0
  if vecmax(v2_fall_outside) gt 0
    let v2_fall_last = vecmax(v2_fall_outside*vector(length(time)))
    let v2_fall_exit_us = time[v2_fall_last]*1e6
    if v2_fall_last lt length(time) - 1
      let v2_fall_next_us = time[v2_fall_last + 1]*1e6
      let v2_fall_inside = v2_fall_beyond[v2_fall_last] - v2_fall_beyond[v2_fall_last + 1]
      if v2_fall_next_us le 4100 and v2_fall_inside gt 0
        let v2_fall_exit_us = v2_fall_exit_us + (v2_fall_next_us - v2_fall_exit_us)*v2_fall_beyond[v2_fall_last]/v2_fall_inside
      end
    end
  end
  let t_v2_rise_us = v2_rise_exit_us - 100
  let t_v2_fall_us = v2_fall_exit_us - 2100
  print t_v2_rise_us t_v2_fall_us

  * A level that is still outside the band over a window's last part has not settled, so it is not timed.
  let t_half_us = 0
  let late = 0
  if t_v1_rise_us gt 1500
    let late = 1
  end
  if t_v1_rise_us gt t_half_us
    let t_half_us = t_v1_rise_us
  end
  if t_v1_fall_us gt 1500
    let late = 1
  end
  if t_v1_fall_us gt t_half_us
    let t_half_us = t_v1_fall_us
  end
  if t_v2_rise_us gt 1500
    let late = 1
  end
  if t_v2_rise_us gt t_half_us
    let t_half_us = t_v2_rise_us
  end
  if t_v2_fall_us gt 1500
    let late = 1
  end
  if t_v2_fall_us gt t_half_us
    let t_half_us = t_v2_fall_us
  end
  if late gt 0
    echo "Error: t_half_us not measured, a level is outside the band later than 1500 us after HALF changes"
  else
    print t_half_us
  end
end
.endc
.end
