* lcdbuf open-loop gain from the Tian loop gain at {{ f_gain }}Hz
{% from "tian.j2" import probe, loop_gain %}
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
{{ probe() }}

.control
set num_threads=1
{{ loop_gain("ac dec %d %s %s" | format(points_per_decade, f_start, f_stop)) }}

* The dominant pole lies near a millihertz, so the gain is read far below it and must be flat there.
meas ac gain_low_db find loop_db at={{ f_gain }}
meas ac gain_check_db find loop_db at={{ f_check }}
if abs(gain_low_db - gain_check_db) gt {{ flat_db }}
  echo "Error: gain_db not measured, the loop gain falls by more than {{ flat_db }} dB from {{ f_gain }}Hz to {{ f_check }}Hz"
else
  let gain_db = gain_low_db
  print gain_db
end
.endc
.end
