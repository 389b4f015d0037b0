* lcdbuf input offset, OUT minus INP in the unity-gain connection
.param vdd={{ vdd }} vin={{ vin }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
.end
