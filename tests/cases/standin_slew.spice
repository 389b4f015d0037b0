* Stand-in for lcdbuf: follower with separate rise and fall slew currents, input offset and ripple, supply current
.param standin_rise_na=22 standin_fall_na=44 standin_gm_us=1 standin_c_pf=10
.param standin_vos_mv=0 standin_ripple_mv=0 standin_iq_ua=1.5

.subckt lcdbuf VLCD VSS INP INN OUT
bslew VSS state I = min(max({standin_gm_us*1e-6}*(v(INP) + {standin_vos_mv*1e-3} + {standin_ripple_mv*1e-3}*sin(2*3.14159265358979*1e3*time) - v(INN)), {-standin_fall_na*1e-9}), {standin_rise_na*1e-9})
rleak state VSS 1e15
cstate state VSS {standin_c_pf*1e-12}
eout OUT VSS state VSS 1
isupply VLCD VSS {standin_iq_ua*1e-6}
.ends
