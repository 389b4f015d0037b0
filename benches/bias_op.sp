* lcdbias supply current and DC levels with HALF low (1/3 bias) and high (1/2 bias), no load
* generated from templates/bench/bias_op.sp.j2 by abbuf.benches
.param vdd=3.3 half=0
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbias.spice

vsupply vlcd 0 {vdd}
vhalf half 0 {half*vdd}
xdut vlcd 0 half v1 v2 lcdbias

.control
set num_threads=1
* 1/3 bias
op
let i_third_ua = -i(vsupply)*1e6
let v1_third_err_mv = 1e3*(v(v1) - v(vlcd)/3)
let v2_third_err_mv = 1e3*(v(v2) - 2*v(vlcd)/3)
print i_third_ua v1_third_err_mv v2_third_err_mv

* 1/2 bias
alterparam half=1
reset
op
let i_half_ua = -i(vsupply)*1e6
let v1_half_err_mv = 1e3*(v(v1) - v(vlcd)/2)
let v2_half_err_mv = 1e3*(v(v2) - v(vlcd)/2)
print i_half_ua v1_half_err_mv v2_half_err_mv

* the larger current and the level error of largest size, for the rows; the 1/3 bias figures stay in plot op1
let i_third_ua = op1.i_third_ua
let v1_third_err_mv = op1.v1_third_err_mv
let v2_third_err_mv = op1.v2_third_err_mv
let i_ua = i_third_ua
if i_half_ua gt i_third_ua
  let i_ua = i_half_ua
end
let level_err_mv = v1_third_err_mv
if abs(v2_third_err_mv) gt abs(level_err_mv)
  let level_err_mv = v2_third_err_mv
end
if abs(v1_half_err_mv) gt abs(level_err_mv)
  let level_err_mv = v1_half_err_mv
end
if abs(v2_half_err_mv) gt abs(level_err_mv)
  let level_err_mv = v2_half_err_mv
end
print i_ua level_err_mv
.endc
.end
