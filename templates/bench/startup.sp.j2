* lcdbuf start-up, VLCD from 0 to {{ vdd }} V in {{ ramp_us }} us
{% from "start.j2" import settle_after %}
{% set end_us = ramp_us + window_us %}
.param vdd={{ vdd }} cload={{ cload }}
{% include "setup.j2" %}
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. After extraction some still stopped on the repaired cell (tt, sf_85 and
* fs_m40), which a tighter truncation tolerance (trtol = 1) and a current tolerance below those nodes' currents let
* through.
.options reltol=1e-4 abstol=1e-15 trtol=1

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
.endc
.end
