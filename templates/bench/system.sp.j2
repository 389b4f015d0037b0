* lcdbias system bench, 1/{{ duty }} duty and 1/{{ bias }} bias with line inversion, into a panel of {{ duty }} COM lines and one SEG line
{% from "band.j2" import ran_to %}
{% set frame_us = 1e6 / frame_hz %}
{% set end_us = frame_us * (patterns | length) %}
.param vdd={{ vdd }}
{% include "setup.j2" %}
* as in the other transients of the buffer, whose stacked 10 um gates leave nanoamp internal nodes
.options {{ options }}

vsupply vlcd 0 {vdd}
vhalf half 0 {{ "{vdd}" if bias == 2 else 0 }}
xdut vlcd 0 half v1 v2 {{ cell }}

* panel: {{ pixel_cap }} per pixel between its COM line and the SEG line, {{ line_res }} in series with each line
{% for line in lines %}
rline_{{ line }} drive_{{ line }} {{ line }} {{ line_res }}
{% endfor %}
{% for com in lines[:-1] %}
cpixel_{{ com }} {{ com }} seg {{ pixel_cap }}
{% endfor %}

* drive switches, one sg13_hv transmission gate for each line and level that the waveform uses
{% for switch in switches %}
xgate_{{ switch.name }}_n drive_{{ switch.line }} gate_{{ switch.name }} {{ switch.node }} 0 sg13_hv_nmos w={{ switch_w }}u l={{ switch_ln }}u ng={{ switch_ng }} m=1
xgate_{{ switch.name }}_p drive_{{ switch.line }} gateb_{{ switch.name }} {{ switch.node }} vlcd sg13_hv_pmos w={{ switch_w }}u l={{ switch_lp }}u ng={{ switch_ng }} m=1
vgate_{{ switch.name }} gate_{{ switch.name }} 0 pwl({{ switch.on }})
vgateb_{{ switch.name }} gateb_{{ switch.name }} 0 pwl({{ switch.off }})
{% endfor %}

.control
set num_threads=1
tran {{ max_step_us }}u {{ "%g" | format(end_us) }}u 0 {{ max_step_us }}u

{{ ran_to("ratio_err_pct", end_us) }}
else
  * rms over frame {{ measured_frame + 1 }}, after {{ measured_frame }} to settle
  let pixel_on = v(com0) - v(seg)
  let pixel_off = v(com1) - v(seg)
  meas tran von_rms rms pixel_on from={{ "%g" | format(measured_frame * frame_us) }}u to={{ "%g" | format((measured_frame + 1) * frame_us) }}u
  meas tran voff_rms rms pixel_off from={{ "%g" | format(measured_frame * frame_us) }}u to={{ "%g" | format((measured_frame + 1) * frame_us) }}u
  if voff_rms le 0
    echo "Error: ratio_err_pct not measured, the non-selected pixel has no rms voltage"
  else
    let ratio = von_rms/voff_rms
    * theoretical ratio of abbuf.lcd for N = {{ duty }}, a = {{ bias }}
    let ratio_theory = {{ "%.6f" | format(ratio_theory) }}
    let ratio_err_pct = 100*abs(ratio/ratio_theory - 1)
    print von_rms voff_rms ratio ratio_theory
    print ratio_err_pct
  end

  * each level's deviation from its ideal tap over the last quarter of every half-slot
{% for check in deviations %}
  let dev_{{ check.level }} = 1e3*abs(v({{ check.level }}) - {{ "%.6f" | format(check.fraction) }}*v(vlcd))
{% for kind, spans in check.masks %}
  let mask = 0*time
{% for start_us, stop_us in spans %}
  let mask = mask + (time ge {{ "%.3f" | format(start_us) }}e-6)*(time le {{ "%.3f" | format(stop_us) }}e-6)
{% endfor %}
  if vecmax(mask) le 0
    echo "Error: {{ check.prefix }}{{ check.level }}_{{ kind }}_mv not measured, no time point lies in its windows"
  else
    let {{ check.prefix }}{{ check.level }}_{{ kind }}_mv = vecmax(dev_{{ check.level }}*mask)
    print {{ check.prefix }}{{ check.level }}_{{ kind }}_mv
  end
{% endfor %}
{% endfor %}

  * the worse level of each kind, for the rows
{% for prefix in ("", "lit_") %}
{% for kind in ("connected", "released") %}
  let {{ prefix }}level_{{ kind }}_mv = {{ prefix }}v1_{{ kind }}_mv
  if {{ prefix }}v2_{{ kind }}_mv gt {{ prefix }}v1_{{ kind }}_mv
    let {{ prefix }}level_{{ kind }}_mv = {{ prefix }}v2_{{ kind }}_mv
  end
  print {{ prefix }}level_{{ kind }}_mv
{% endfor %}
{% endfor %}
end
.endc
.end
