* lcdbuf loop gain of the unity-gain connection, Tian probe
{% from "tian.j2" import probe, loop_gain %}
.param vdd={{ vdd }} vin={{ vin }} cload={{ cload }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
cload out 0 {cload}
{{ probe() }}

.control
set num_threads=1
{{ loop_gain("ac dec %d %s %s" | format(points_per_decade, f_start, f_stop)) }}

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
