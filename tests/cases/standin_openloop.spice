* Stand-in for lcdbuf: OUT follows INN plus a gain times INP - INN, with its own gain for INP above and below INN
* A current drawn by INN flows through rout in the unity-gain connection only, so it moves the closed-loop output by
* standin_inn_na times standin_ro and leaves the open-loop one where it is. A square root that has no value past
* standin_stop_below_nv or standin_stop_above_nv of INP - INN stops the DC solution there.
.param standin_gain_above=1e5 standin_gain_below=1e5 standin_inn_na=0 standin_ro=1e6
.param standin_stop_below_nv=1e6 standin_stop_above_nv=1e6

.subckt lcdbuf VLCD VSS INP INN OUT
bdrive drive VSS V = v(INN) + (v(INP) > v(INN) ? {standin_gain_above} : {standin_gain_below})*(v(INP) - v(INN))
+ + 0*sqrt(v(INP) - v(INN) + {standin_stop_below_nv*1e-9}) + 0*sqrt({standin_stop_above_nv*1e-9} - v(INP) + v(INN))
rout drive OUT {standin_ro}
iinn INN VSS {standin_inn_na*1e-9}
.ends
