* Stand-in for lcdbuf: two-pole amplifier whose output resistance differs between sourcing and sinking
* Up to the first peak after a step the output current keeps its sign, so that peak sees one resistance only.
.param standin_a0=1e4 standin_p1_hz=1 standin_source_ohm=10e3 standin_sink_ohm=10e3

.subckt lcdbuf VLCD VSS INP INN OUT
gfirst VSS first INP INN 1e-6
rfirst first VSS {standin_a0*1e6}
cfirst first VSS {1/(2*3.14159265358979*standin_a0*1e6*standin_p1_hz)}
esecond second VSS first VSS 1
bout second OUT I = v(second, OUT) > 0 ? v(second, OUT)/{standin_source_ohm} : v(second, OUT)/{standin_sink_ohm}
rsupply VLCD VSS 10e6
.ends
