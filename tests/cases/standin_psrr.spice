* Stand-in for lcdbuf: high-gain amplifier with VLCD coupled to its output through a first-order high-pass
.param standin_gain=999 standin_coupling=2 standin_corner_hz=1e3

.subckt lcdbuf VLCD VSS INP INN OUT
chighpass VLCD highpass 1e-9
rhighpass highpass VSS {1/(2*3.14159265358979*standin_corner_hz*1e-9)}
bout OUT VSS V = {standin_gain}*(v(INP) - v(INN)) + {standin_coupling}*v(highpass)
.ends
