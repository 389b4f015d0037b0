* Stand-in for lcdbuf: two-pole amplifier with a lag and a lead section between its stages, so that its loop gain
* dips below 0 dB between shelf_low_hz and shelf_high_hz and crosses 0 dB three times
.param standin_a0=100 standin_p1_hz=100e3 standin_ro=10e3 standin_shelf_low_hz=0.1 standin_shelf_mid_hz=100 standin_shelf_high_hz=100e3

.subckt lcdbuf VLCD VSS INP INN OUT
gfirst VSS first INP INN 1e-6
rfirst first VSS {standin_a0*1e6}
cfirst first VSS {1/(2*3.14159265358979*standin_a0*1e6*standin_p1_hz)}

* lag, zero at mid and pole at low
elag lag_in VSS first VSS 1
rlag_series lag_in lag {1e6*(standin_shelf_mid_hz/standin_shelf_low_hz - 1)}
rlag_zero lag lag_tank 1e6
clag lag_tank VSS {1/(2*3.14159265358979*1e6*standin_shelf_mid_hz)}

* lead, zero at mid and pole at high, with its attenuation made up
elead lead_in VSS lag VSS 1
rlead_series lead_in lead 1e6
clead lead_in lead {1/(2*3.14159265358979*1e6*standin_shelf_mid_hz)}
rlead_shunt lead VSS {1e6/(standin_shelf_high_hz/standin_shelf_mid_hz - 1)}
esecond second VSS lead VSS {standin_shelf_high_hz/standin_shelf_mid_hz}
rout second OUT {standin_ro}
rsupply VLCD VSS 10e6
.ends
