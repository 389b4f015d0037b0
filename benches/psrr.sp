* lcdbuf supply rejection at 1kHz, AC on VLCD, unity-gain connection
* generated from templates/bench/psrr.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 dc {vdd} ac 1
vinp inp 0 {vin}
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0

.control
set num_threads=1
ac dec 20 1 1meg
let rejection_db = -db(v(out)/v(vlcd))
meas ac psrr_db find rejection_db at=1k
.endc
.end
