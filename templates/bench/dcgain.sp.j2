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

meas ac gain_db find loop_db at={{ f_gain }}
.endc
.end
