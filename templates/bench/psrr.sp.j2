* lcdbuf supply rejection at {{ f_psrr }}Hz, AC on VLCD, unity-gain connection
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 dc {vdd} ac 1
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0

.control
set num_threads=1
ac dec {{ points_per_decade }} {{ f_start }} {{ f_stop }}
let rejection_db = -db(v(out)/v(vlcd))
meas ac psrr_db find rejection_db at={{ f_psrr }}
.endc
.end
