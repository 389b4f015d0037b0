* Stand-in for lcdbuf: noiseless high-gain amplifier behind a resistor in series with INP
.param standin_noise_ohm=1e6 standin_gain=1e6

.subckt lcdbuf VLCD VSS INP INN OUT
rnoise INP noisy {standin_noise_ohm}
bout OUT VSS V = {standin_gain}*(v(noisy) - v(INN))
.ends
