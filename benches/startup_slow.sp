* lcdbuf start-up, VLCD from 0 to 3.3 V in a slow ramp of 100000 us
* generated from templates/bench/startup_slow.sp.j2 by abbuf.benches
.param vdd=3.3 cload=1n
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. After extraction some still stopped on the repaired cell (tt, sf_85 and
* fs_m40), which a tighter truncation tolerance (trtol = 1) and a current tolerance below those nodes' currents let
* through. On the schematic, whose nodes carry no wiring capacitance, the run at ss_m40 still stopped at 34.5 ms at
* inp, and 1 fF from every node to ground (cshunt) lets it through; after extraction it left out_err_pct unchanged.
.options reltol=1e-4 abstol=1e-15 trtol=1 cshunt=1e-15

vsupply vlcd 0 pwl(0 0 100000u {vdd})
rtop vlcd inp 200000
rbottom inp 0 100000
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran 40u 104010u 0 40u
* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 104009.999
  echo "Error: t_start_us not measured, the transient stopped at $&stop_us us of 104010 us"
else
  * last exit from 1% of VLCD/3 after VLCD is at full value
  * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
  * sign, so it is interpolated there and no longer moves with the step size.
  let start_beyond = abs(v(out) - (v(vlcd)/3)) - (0.01*v(vlcd)/3)
  let start_outside = (time ge 100000e-6) and (time le 104000e-6) and (start_beyond gt 0)
  let start_exit_us = 0
  if vecmax(start_outside) gt 0
    let start_last = vecmax(start_outside*vector(length(time)))
    let start_exit_us = time[start_last]*1e6
    if start_last lt length(time) - 1
      let start_next_us = time[start_last + 1]*1e6
      let start_inside = start_beyond[start_last] - start_beyond[start_last + 1]
      if start_next_us le 104000 and start_inside gt 0
        let start_exit_us = start_exit_us + (start_next_us - start_exit_us)*start_beyond[start_last]/start_inside
      end
    end
  end
  * A part that has not started is a measured failure, so its last exit stands as a lower bound past the row's bound.
  if start_exit_us gt 103000
    echo "OUT is outside 1% of VLCD/3 later than 103000 us, so the start-up time below is a lower bound"
  end
  if start_exit_us lt 100000
    let t_start_us = 0
  else
    let t_start_us = start_exit_us - 100000
  end
  print t_start_us
end

* error against VLCD/3 a fixed time after VLCD is at full value
meas tran out_at_check find v(out) at=102000u
meas tran vlcd_at_check find v(vlcd) at=102000u
let out_err_pct = 100*abs(out_at_check - vlcd_at_check/3)/(vlcd_at_check/3)
print out_err_pct
.endc
.end
