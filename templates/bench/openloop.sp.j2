* lcdbuf signed open-loop DC gain, read from the loop gain far below its dominant pole
{% from "tian.j2" import probe, loop_gain %}
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
{{ probe() }}

.control
set num_threads=1
{{ loop_gain("ac dec %d %s %s" | format(points_per_decade, f_gain, f_check)) }}

* The loop is broken at INN with its DC bias kept, so at the closed-loop operating point, where INN sits at the
* closed-loop output, the loop gain of the follower is the open-loop gain from INP to OUT. Far below every pole
* Tian's loop gain is real, positive for a rising transfer and negative for a falling one.
let gain_low = real(loop[0])
let phase_low = loop_deg[0]
let db_low = loop_db[0]
let db_check = loop_db[length(loop_db) - 1]
let flatness = abs(db_low - db_check)
let off_axis = abs(imag(loop[0])/real(loop[0]))
if flatness gt {{ flat_db }}
  echo "Error: gain_vv not measured, the loop gain falls by $&flatness dB from {{ f_gain }}Hz to {{ f_check }}Hz"
else
  if off_axis gt {{ "%g" | format(off_axis) }}
    echo "Error: gain_vv not measured, the loop gain at {{ f_gain }}Hz has a phase of $&phase_low deg, off the real axis"
  else
    let gain_vv = gain_low
    print gain_vv
  end
end
.endc
.end
