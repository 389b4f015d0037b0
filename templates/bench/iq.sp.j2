* lcdbuf quiescent current from VLCD, unity-gain connection, no load
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0

.control
set num_threads=1
op
let iq_ua = -i(vsupply)*1e6
print iq_ua
.endc
.end
