* Stand-in for lcdbuf: gain stage with a local loop from OUT, open-loop DC gain standin_gain/(1 - standin_local)
* A local loop gain above 1 turns the sign of the open-loop gain, while the unity-gain connection still holds OUT at INP.
.param standin_gain=1e5 standin_local=3

.subckt lcdbuf VLCD VSS INP INN OUT
gfirst VSS first INP INN {standin_gain*1e-6}
glocal VSS first OUT VSS {standin_local*1e-6}
rfirst first VSS 1e6
eout OUT VSS first VSS 1
.ends
