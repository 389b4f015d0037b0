* lcdbuf open-loop gain from the Tian loop gain at 1uHz
* generated from templates/bench/dcgain.sp.j2 by abbuf.benches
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
ac dec 20 100n 10
let v_voltage = v(out)
let i_voltage = i(vprobe)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 100n 10
let v_current = v(out)
let i_current = i(vprobe)
let v_voltage = {$voltage_plot}.v_voltage
let i_voltage = {$voltage_plot}.i_voltage

* Tian's formula, positive and real at DC for negative feedback
let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* The dominant pole lies near a millihertz, so the gain is read far below it and must be flat there.
meas ac gain_low_db find loop_db at=1u
meas ac gain_check_db find loop_db at=10u
if abs(gain_low_db - gain_check_db) gt 0.5
  echo "Error: gain_db not measured, the loop gain falls by more than 0.5 dB from 1uHz to 10uHz"
else
  let gain_db = gain_low_db
  print gain_db
end
.endc
.end
