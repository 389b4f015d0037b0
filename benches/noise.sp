* lcdbuf output noise from 0.1 Hz to 10kHz, unity-gain connection
* generated from templates/bench/noise.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vinp inp 0 dc {vin} ac 1
xdut vlcd 0 inp inn out lcdbuf
vloop out inn 0

.control
set num_threads=1
noise v(out) vinp dec 50 0.1 10k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
