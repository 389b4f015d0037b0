* Stand-in for lcdbuf: output that is already at the upper level before the rising step, and falls with the falling one
.subckt lcdbuf VLCD VSS INP INN OUT
vearly OUT VSS pwl(0 2.2 4100u 2.2 4101u 1.1)
rsupply VLCD VSS 10e6
.ends
