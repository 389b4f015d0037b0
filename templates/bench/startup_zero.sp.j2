* lcdbuf start-up from the reference's zero-current state, VLCD at {{ vdd }} V
{% from "start.j2" import settle_after %}
.param vdd={{ vdd }} cload={{ cload }}
{% include "setup.j2" %}
* The stacked 10 um gates leave nanoamp internal nodes, and at the default reltol of 1e-3 some runs of this
* transient stop with a timestep too small. On the cell of the equation sizes some still stopped (settling at fs_m40,
* start-up from zero at tt and three cold corners), which a current tolerance below those nodes' currents and a
* tighter truncation tolerance (trtol = 1) let through, as in the other start-up benches.
.options reltol=1e-4 abstol=1e-15 trtol=1

vsupply vlcd 0 {vdd}
rtop vlcd inp {{ "%g" | format(2 * divider_ohm) }}
rbottom inp 0 {{ "%g" | format(divider_ohm) }}
xdut vlcd 0 inp inn out {{ cell }}
vloop out inn 0
cload out 0 {cload}

* The reference's gates are held only for the operating point, because a transient without uic releases them at time 0.
.ic v(xdut.ref_n)=0 v(xdut.ref_p)={vdd}

* The held operating point fails to converge at tt and the cold corners without a shunt on every node. The shunt
* slows the start-up about threefold at the hot corners, so the figure errs on the long side.
.options rshunt=1e12

.control
set num_threads=1
tran {{ max_step_us }}u {{ window_us + 10 }}u 0 {{ max_step_us }}u

* The operating point must have held the gates, which ngspice's transient fallback after a failed one does not.
let ref_n_start_v = v(xdut.ref_n)[0]
let ref_p_start_v = v(xdut.ref_p)[0]
if ref_n_start_v gt 0.1*v(vlcd)[0] or ref_p_start_v lt 0.9*v(vlcd)[0]
  echo "Error: t_start_us not measured, the reference starts from ref_n = $&ref_n_start_v V and ref_p = $&ref_p_start_v V, not from its zero-current state"
else
  {{ settle_after(0, window_us, window_us + 10, band_fraction, quiet_fraction) | indent(2) }}
end
.endc
.end
