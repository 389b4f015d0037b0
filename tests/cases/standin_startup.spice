* Stand-in for lcdbuf: first-order follower that runs only while its latching reference is on
.param standin_start_na=100 standin_couple_pf=0 standin_ref_ohm=10e6 standin_ref_pf=10 standin_tau_us=100

.subckt lcdbuf VLCD VSS INP INN OUT
* reference, latched on above 0.5 V
blatch latch VSS V = v(ref_n) > 0.5 ? 1 : 0
rref ref_n latch {standin_ref_ohm}
cref ref_n VSS {standin_ref_pf*1e-12}
istart VSS ref_n {standin_start_na*1e-9}
ccouple VLCD ref_n {standin_couple_pf*1e-12 + 1e-18}
bmirror mirror VSS V = v(VLCD) - v(ref_n)
rmirror ref_p mirror 1e6
cmirror ref_p VSS 1e-12

* follower, held at VSS while the reference is off
bfollow VSS state I = v(ref_n) > 0.5 ? 1e-6*(v(INP) - v(INN)) : -1e-6*v(state)
cstate state VSS {standin_tau_us*1e-12}
eout OUT VSS state VSS 1
.ends
