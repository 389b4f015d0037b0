* lcdbuf overshoot of 20 mV steps on INP, unity-gain connection
* generated from templates/bench/step.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65 cload=10p
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vinp inp 0 pulse({vin} {vin+0.02} 50u 0.1u 0.1u 999.9u 3000u)
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran 1u 2060u 0 1u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 2059.999
  echo "Error: overshoot_pct not measured, the transient stopped at $&stop_us us of 2060 us"
else
  * final levels and input levels at the end of each edge's window
  meas tran out_high find v(out) at=1050u
  meas tran out_low find v(out) at=2050u
  meas tran inp_high find v(inp) at=1050u
  meas tran inp_low find v(inp) at=2050u

  * peak beyond the final level, each edge from its step
  meas tran rise_peak max v(out) from=50u to=1050u
  meas tran fall_peak min v(out) from=1050u to=2050u

  * movement over the last part of each window
  meas tran rise_tail_max max v(out) from=800u to=1050u
  meas tran rise_tail_min min v(out) from=800u to=1050u
  meas tran fall_tail_max max v(out) from=1800u to=2050u
  meas tran fall_tail_min min v(out) from=1800u to=2050u
  let rise_motion = rise_tail_max - rise_tail_min
  let fall_motion = fall_tail_max - fall_tail_min

  * A loop that still rings at the end of a window has no final level and gets no figure.
  if abs(out_high - inp_high) gt 0.002 or abs(out_low - inp_low) gt 0.002
    echo "Error: overshoot_pct not measured, OUT ends the windows at $&out_high V and $&out_low V, more than 0.002 V from INP"
  else
    if rise_motion gt 0.0002 or fall_motion gt 0.0002
      echo "Error: overshoot_pct not measured, OUT still moves by $&rise_motion V and $&fall_motion V over the last 250 us of the windows"
    else
      let overshoot_rise_pct = 100 * (rise_peak - out_high) / 0.02
      let overshoot_fall_pct = 100 * (out_low - fall_peak) / 0.02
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
