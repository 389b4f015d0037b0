* lcdbuf output noise from {{ f_low }} Hz to {{ f_high }}Hz, unity-gain connection
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 dc {vin} ac 1
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0

.control
set num_threads=1
noise v(out) vinp dec {{ points_per_decade }} {{ f_low }} {{ f_high }}
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
