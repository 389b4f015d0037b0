* Stand-in for lcdbuf: the two-pole amplifier with a second-order low-pass of quality standin_q at standin_f0_hz in
* its second stage, so that its loop gain can peak again beyond the first crossing
* A negative standin_p1_hz makes cfirst negative and puts the first pole in the right half plane.
.param standin_a0=1e4 standin_p1_hz=1 standin_ro=10e3 standin_f0_hz=300e3 standin_q=20

.subckt lcdbuf VLCD VSS INP INN OUT
gfirst VSS first INP INN 1e-6
rfirst first VSS {standin_a0*1e6}
cfirst first VSS {1/(2*3.14159265358979*standin_a0*1e6*standin_p1_hz)}

* series RLC at 1 kOhm, taken across the capacitor
eresonance drive VSS first VSS 1
lresonance drive tank {1e3/(2*3.14159265358979*standin_f0_hz)}
rresonance tank middle {1e3/standin_q}
cresonance middle VSS {1/(2*3.14159265358979*1e3*standin_f0_hz)}

esecond second VSS middle VSS 1
rout second OUT {standin_ro}
rsupply VLCD VSS 10e6
.ends
