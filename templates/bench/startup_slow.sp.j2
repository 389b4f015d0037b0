* lcdbuf start-up, VLCD from 0 to {{ vdd }} V in a slow ramp of {{ ramp_us }} us
{% from "start.j2" import settle_after %}
{% set end_us = ramp_us + window_us %}
.param vdd={{ vdd }} cload={{ cload }}
{% include "setup.j2" %}
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. After extraction some still stopped on the repaired cell (tt, sf_85 and
* fs_m40), which a tighter truncation tolerance (trtol = 1) and a current tolerance below those nodes' currents let
* through. On the schematic, whose nodes carry no wiring capacitance, the run at ss_m40 still stopped at 34.5 ms at
* inp, and 1 fF from every node to ground (cshunt) lets it through; after extraction it left out_err_pct unchanged.
.options reltol=1e-4 abstol=1e-15 trtol=1 cshunt=1e-15

vsupply vlcd 0 pwl(0 0 {{ ramp_us }}u {vdd})
rtop vlcd inp {{ "%g" | format(2 * divider_ohm) }}
rbottom inp 0 {{ "%g" | format(divider_ohm) }}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

.control
set num_threads=1
tran {{ ramp_step_us }}u {{ end_us + 10 }}u 0 {{ ramp_step_us }}u
{{ settle_after(ramp_us, end_us, end_us + 10, band_fraction, quiet_fraction) }}

* error against VLCD/3 a fixed time after VLCD is at full value
meas tran out_at_check find v(out) at={{ ramp_us + check_after_us }}u
meas tran vlcd_at_check find v(vlcd) at={{ ramp_us + check_after_us }}u
let out_err_pct = 100*abs(out_at_check - vlcd_at_check/3)/(vlcd_at_check/3)
print out_err_pct
.endc
.end
