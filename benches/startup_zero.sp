* lcdbuf start-up from the reference's zero-current state, VLCD at 3.3 V
* generated from templates/bench/startup_zero.sp.j2 by abbuf.benches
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
rtop vlcd inp 200000
rbottom inp 0 100000
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0
cload out 0 {cload}

* The reference's gates are held only for the operating point, because a transient without uic releases them at time 0.
.ic v(xdut.ref_n)=0 v(xdut.ref_p)={vdd}

* The held operating point fails to converge at tt and the cold corners without a shunt on every node. The shunt
* slows the start-up about threefold at the hot corners, so the figure errs on the long side.
.options rshunt=1e12

.control
set num_threads=1
tran 4u 4010u 0 4u

* The operating point must have held the gates, which ngspice's transient fallback after a failed one does not.
let ref_n_start_v = v(xdut.ref_n)[0]
let ref_p_start_v = v(xdut.ref_p)[0]
if ref_n_start_v gt 0.1*v(vlcd)[0] or ref_p_start_v lt 0.9*v(vlcd)[0]
  echo "Error: t_start_us not measured, the reference starts from ref_n = $&ref_n_start_v V and ref_p = $&ref_p_start_v V, not from its zero-current state"
else
  * An aborted transient leaves a short time axis that the measures below would still read.
  let stop_us = vecmax(time)*1e6
  if stop_us lt 4009.999
    echo "Error: t_start_us not measured, the transient stopped at $&stop_us us of 4010 us"
  else
    * last exit from 1% of VLCD/3 after VLCD is at full value
    * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
    * sign, so it is interpolated there and no longer moves with the step size.
    let start_beyond = abs(v(out) - (v(vlcd)/3)) - (0.01*v(vlcd)/3)
    let start_outside = (time ge 0e-6) and (time le 4000e-6) and (start_beyond gt 0)
    let start_exit_us = 0
    if vecmax(start_outside) gt 0
      let start_last = vecmax(start_outside*vector(length(time)))
      let start_exit_us = time[start_last]*1e6
      if start_last lt length(time) - 1
        let start_next_us = time[start_last + 1]*1e6
        let start_inside = start_beyond[start_last] - start_beyond[start_last + 1]
        if start_next_us le 4000 and start_inside gt 0
          let start_exit_us = start_exit_us + (start_next_us - start_exit_us)*start_beyond[start_last]/start_inside
        end
      end
    end
    * A part that has not started is a measured failure, so its last exit stands as a lower bound past the row's bound.
    if start_exit_us gt 3000
      echo "OUT is outside 1% of VLCD/3 later than 3000 us, so the start-up time below is a lower bound"
    end
    if start_exit_us lt 0
      let t_start_us = 0
    else
      let t_start_us = start_exit_us - 0
    end
    print t_start_us
  end
end
.endc
.end
