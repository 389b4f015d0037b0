* lcdbuf signed open-loop DC gain, INN held at the closed-loop output
* generated from templates/bench/openloop.sp.j2 by abbuf.benches
.param vdd=3.3 vin=1.65
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../cells/lcdbuf.spice

vsupply vlcd 0 {vdd}
vlevel level 0 {vin}

* closed-loop reference
xref vlcd 0 level inn_ref out_ref lcdbuf
vloop out_ref inn_ref 0

* open loop, INN copied from the reference output
vdiff inp level 0
einn inn 0 out_ref 0 1
xdut vlcd 0 inp inn out lcdbuf

.control
set num_threads=1
* When gmin and source stepping fail, ngspice runs a 10 us transient and keeps its end as the operating point, which
* is no DC solution on nodes that carry nanoamps. A step of 0 switches that fallback off.
optran 1 1 1 0 10u 0

* The gain is the DC small-signal transfer at the operating point. A DC sweep cannot resolve it near 1e8 V/V,
* because the solution at OUT wanders by about a millivolt between points.
op
set op_plot = $curplot
tf v(out) vdiff
set tf_plot = $curplot
setplot $op_plot
let out_open = v(out)
let out_closed = v(out_ref)
let gap = abs(out_open - out_closed)
let gain_open = {$tf_plot}.transfer_function

* The open-loop cell may have more than one DC state, so OUT must sit near the closed-loop output. A .nodeset on OUT
* would help ngspice find that state, but ngspice 45 crashes in this operating point with one.
if gap le 0.1
  let gain_vv = gain_open
  print out_open out_closed
  print gain_vv
else
  echo "Error: gain_vv not measured, OUT lies $&gap V from the closed-loop output"
end
.endc
.end
