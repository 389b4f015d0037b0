* lcdbuf loop gain of the unity-gain connection, Tian probe
* generated from templates/bench/loopgain.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65 cload=1n
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out lcdbuf
cload out 0 {cload}
* Tian probe, a 0 V source from OUT to INN with current injection at OUT
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
* voltage injection
ac dec 20 10m 100meg
let v_voltage = v(out)
let i_voltage = i(vprobe)
set voltage_plot = $curplot

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10m 100meg
let v_current = v(out)
let i_current = i(vprobe)
let v_voltage = {$voltage_plot}.v_voltage
let i_voltage = {$voltage_plot}.i_voltage

* Tian's formula, positive and real at DC for negative feedback
let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* last downward crossing of 0 dB
let phase_at_ugf = 1e30
meas ac ugf_hz when loop_db=0 fall=last
meas ac phase_at_ugf find loop_deg when loop_db=0 fall=last
if phase_at_ugf lt 1e29
  let pm_deg = 180 + phase_at_ugf
  print pm_deg
else
  echo "Error: pm_deg not measured, the loop gain never falls through 0 dB"
end
.endc
.end
