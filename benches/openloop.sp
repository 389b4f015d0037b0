* lcdbuf signed open-loop DC gain, read from the loop gain far below its dominant pole
* generated from templates/bench/openloop.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out lcdbuf
* Tian probe, a 0 V source from OUT to INN with current injection at OUT
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
* voltage injection
ac dec 10 1n 10n
let v_voltage = v(out)
let i_voltage = i(vprobe)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1n 10n
let v_current = v(out)
let i_current = i(vprobe)
let v_voltage = {$voltage_plot}.v_voltage
let i_voltage = {$voltage_plot}.i_voltage

* Tian's formula, positive and real at DC for negative feedback
let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* The loop is broken at INN with its DC bias kept, so at the closed-loop operating point, where INN sits at the
* closed-loop output, the loop gain of the follower is the open-loop gain from INP to OUT. Far below every pole
* Tian's loop gain is real, positive for a rising transfer and negative for a falling one.
let gain_low = real(loop[0])
let phase_low = loop_deg[0]
let db_low = loop_db[0]
let db_check = loop_db[length(loop_db) - 1]
let flatness = abs(db_low - db_check)
let off_axis = abs(imag(loop[0])/real(loop[0]))
if flatness gt 0.5
  echo "Error: gain_vv not measured, the loop gain falls by $&flatness dB from 1nHz to 10nHz"
else
  if off_axis gt 0.0175
    echo "Error: gain_vv not measured, the loop gain at 1nHz has a phase of $&phase_low deg, off the real axis"
  else
    let gain_vv = gain_low
    print gain_vv
  end
end
.endc
.end
