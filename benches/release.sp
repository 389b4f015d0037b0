* lcdbuf recovery after OUT is pulled to a rail through 10 kOhm for 20 us and released, unity-gain connection
* generated from templates/bench/release.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65 cload=10p rail=0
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

* pull to VSS (rail=0) or VLCD (rail=1)
vrail rail 0 {rail*vdd}
rpull rail pulled 10k
spull pulled out pull_drive 0 ideal_switch
vpull_drive pull_drive 0 pulse(0 1 49.995u 0.01u 0.01u 19.99u 6140u)
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Up to the tail the window runs at a largest step of 4 us and its own error control. The fine steps
* begin 10 us before the tail, so that the error the coarse steps leave in a fast ring dies out first.
* Two sines in quadrature, each on 1 nF of their own, keep ngspice's truncation-error control at steps of a small
* fraction of their 400000 Hz period from 2860 us on, so that a ring over the tail is sampled finely.
* Breakpoints would do it too, but ngspice cuts the step to a tenth and the order to one after every breakpoint.
vpace_sin pace_sin 0 sin(0 1 400000 2860u 0 0)
rpace_sin pace_sin pace_sin_c 1
cpace_sin pace_sin_c 0 1n
vpace_cos pace_cos 0 sin(0 1 400000 2860u 0 90)
rpace_cos pace_cos pace_cos_c 1
cpace_cos pace_cos_c 0 1n

.control
set num_threads=1
tran 4u 3070u 0 4u

* An aborted transient leaves a short time axis that the measures below would still read.
let stop_us = vecmax(time)*1e6
if stop_us lt 3069.999
  echo "Error: t_release_us not measured, the transient stopped at $&stop_us us of 3070 us"
else
  meas tran rail_level find v(rail) at=50u
  meas tran supply_level find v(vlcd) at=50u
  if abs(rail_level) gt 1e-3 and abs(rail_level - supply_level) gt 1e-3
    echo "Error: t_release_us not measured, the pull goes to $&rail_level V, which is neither VSS nor VLCD"
  else
    * level and motion over the last 200 us
    meas tran inp_level find v(inp) at=3070u
    meas tran out_level avg v(out) from=2870u to=3070u
    meas tran tail_max max v(out) from=2870u to=3070u
    meas tran tail_min min v(out) from=2870u to=3070u
    let ripple_mv = 1e3*(tail_max - tail_min)
    let level_error = out_level - inp_level
    print ripple_mv

    * last exit from the band around INP, counted from the start of the pull
    let band = 0.01*inp_level
    * The exit lies between the last sample outside the band and the next one, where the distance to the band changes
    * sign, so it is interpolated there and no longer moves with the step size.
    let release_beyond = abs(v(out) - (inp_level)) - (band)
    let release_outside = (time ge 50e-6) and (time le 3070e-6) and (release_beyond gt 0)
    let release_exit_us = 0
    if vecmax(release_outside) gt 0
      let release_last = vecmax(release_outside*vector(length(time)))
      let release_exit_us = time[release_last]*1e6
      if release_last lt length(time) - 1
        let release_next_us = time[release_last + 1]*1e6
        let release_inside = release_beyond[release_last] - release_beyond[release_last + 1]
        if release_next_us le 3070 and release_inside gt 0
          let release_exit_us = release_exit_us + (release_next_us - release_exit_us)*release_beyond[release_last]/release_inside
        end
      end
    end
    let t_release_us = release_exit_us - 70

    if ripple_mv gt 2
      echo "Error: t_release_us not measured, OUT still moves by $&ripple_mv mV peak to peak over the last 200 us"
    else
      if abs(level_error) gt 0.002
        echo "Error: t_release_us not measured, OUT ends at $&out_level V, more than 0.002 V from INP"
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
