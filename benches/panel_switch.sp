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

* Breakpoints every 0.04 us over the tail make ngspice sample a ring there as finely as that, while the
* rest of the window runs at a largest step of 0.2 us and its own error control. They start
* 10 us early, so the error that the coarse steps leave in a fast ring dies out before the tail.
vtick tick 0 pulse(0 1 290u 0.04u 0.04u 0.04u 0.16u)
rtick tick 0 1meg

.control
set num_threads=1
tran 0.2u 350u 0 0.2u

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
    let panel_outside = (time ge 50e-6) and (time le 350e-6) and (abs(v(out) - (inp_level)) gt band)
    let panel_exit_us = vecmax(panel_outside * time)*1e6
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
