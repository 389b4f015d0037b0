* Stand-in for lcdbuf: ideal unity-gain source behind an output resistance, with an offset and a sine in series
.param standin_ro=100e3 standin_vos_mv=0 standin_ring_mv=0 standin_ring_hz=1e6

.subckt lcdbuf VLCD VSS INP INN OUT
efollow follow VSS INP VSS 1
vring ring follow dc {standin_vos_mv*1e-3} sin({standin_vos_mv*1e-3} {standin_ring_mv*1e-3/2} {standin_ring_hz})
rout ring OUT {standin_ro}
rsupply VLCD VSS 10e6
.ends
