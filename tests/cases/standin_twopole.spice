* Stand-in for lcdbuf: two-pole amplifier, loop gain a0/((1 + f/p1)(1 + f/p2)) with p2 set by rout and the load
* A finite rin loads INN, so the probe's current injection counts.
.param standin_a0=1e4 standin_p1_hz=1 standin_ro=10e3 standin_rin=1e15

.subckt lcdbuf VLCD VSS INP INN OUT
gfirst VSS first INP INN 1e-6
rfirst first VSS {standin_a0*1e6}
cfirst first VSS {1/(2*3.14159265358979*standin_a0*1e6*standin_p1_hz)}
esecond second VSS first VSS 1
rout second OUT {standin_ro}
rinput INN VSS {standin_rin}
rsupply VLCD VSS 10e6
.ends
