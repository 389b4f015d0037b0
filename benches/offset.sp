* lcdbuf input offset, OUT minus INP in the unity-gain connection
* generated from templates/bench/offset.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
.end
