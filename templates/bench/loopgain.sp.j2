* lcdbuf loop gain of the unity-gain connection, Tian probe
{% from "tian.j2" import probe, loop_gain %}
.param vdd={{ vdd }} vin={{ vin }} cload={{ cload }} iload={{ iload }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
cload out 0 {cload}
iload out 0 dc {iload}
{{ probe() }}
* With a large steady load current ngspice can settle on a state with OUT below VSS, so OUT starts at the level.
.nodeset v(out)={vin}

.control
set num_threads=1
op
set op_plot = $curplot
let out_dc_v = v(out)
let level_error = abs(v(out) - v(inp))
print out_dc_v

{{ loop_gain("ac dec %d %s %s" | format(points_per_decade, f_start, f_stop)) }}
set sweep_plot = $curplot
let points = length(loop_db)
let log_hz = log10(real(frequency))

* every crossing of 0 dB, interpolated on log frequency
let crossing_count = 0
let down_count = 0
let first_down_position = -1
let first_down_index = -1
let ugf_hz = 0
let return_count = 0
let return_hz = 0
let least_margin = 1e30
let outside_count = 0
let outside_margin = 0
let index = 0
while index lt points - 1
  let db_low = loop_db[index]
  let db_high = loop_db[index + 1]
  if (db_low ge 0 and db_high lt 0) or (db_low lt 0 and db_high ge 0)
    let fraction = db_low/(db_low - db_high)
    let crossing_hz = 10^(log_hz[index] + fraction*(log_hz[index + 1] - log_hz[index]))
    let margin = 180 + loop_deg[index] + fraction*(loop_deg[index + 1] - loop_deg[index])
    let crossing_count = crossing_count + 1
    if db_low ge 0
      echo "crossing $&crossing_count down at $&crossing_hz Hz, margin $&margin deg"
      if down_count eq 0
        let first_down_position = index + fraction
        let first_down_index = index
        let ugf_hz = crossing_hz
      end
      let down_count = down_count + 1
      if margin lt least_margin
        let least_margin = margin
      end
      if (margin lt 0 or margin gt 180) and outside_count eq 0
        let outside_margin = margin
      end
      if margin lt 0 or margin gt 180
        let outside_count = outside_count + 1
      end
    else
      echo "crossing $&crossing_count up at $&crossing_hz Hz, margin $&margin deg"
      if down_count gt 0 and return_count eq 0
        let return_hz = crossing_hz
      end
      if down_count gt 0
        let return_count = return_count + 1
      end
    end
  end
  let index = index + 1
end

* a reading at any other DC state than the follower's own is no reading of this loop
let level_error = {$op_plot}.level_error
if level_error gt {{ "%g" | format(level_mv / 1000) }}
  echo "Error: pm_deg not measured, OUT sits $&level_error V from INP at the operating point"
  echo "Error: gain_margin_db not measured, OUT sits $&level_error V from INP at the operating point"
else
if down_count eq 0
  echo "Error: pm_deg not measured, the loop gain never falls through 0 dB"
  echo "Error: gain_margin_db not measured, the loop gain never falls through 0 dB"
else
  print ugf_hz
  echo "least margin $&least_margin deg over $&down_count downward crossings"

  * phase crossings of odd multiples of -180 deg beyond the first crossing
  let phase_gain_db = -1e30
  let phase_gain_hz = 0
  let index = first_down_index
  while index lt points - 1
    let half_turns_low = -loop_deg[index]/180
    let half_turns_high = -loop_deg[index + 1]/180
    let lowest = half_turns_low
    let highest = half_turns_high
    if half_turns_high lt half_turns_low
      let lowest = half_turns_high
      let highest = half_turns_low
    end
    let odd = ceil(lowest)
    if odd - 2*floor(odd/2) eq 0
      let odd = odd + 1
    end
    while odd le highest and highest gt lowest
      let fraction = (odd - half_turns_low)/(half_turns_high - half_turns_low)
      let gain_db = loop_db[index] + fraction*(loop_db[index + 1] - loop_db[index])
      if index + fraction ge first_down_position and gain_db gt phase_gain_db
        let phase_gain_db = gain_db
        let phase_gain_hz = 10^(log_hz[index] + fraction*(log_hz[index + 1] - log_hz[index]))
      end
      let odd = odd + 2
    end
    let index = index + 1
  end

  * first local minimum beyond the crossing, and the highest point above it
  let minimum_index = -1
  let index = first_down_index + 1
  while index lt points - 1 and minimum_index lt 0
    if loop_db[index + 1] gt loop_db[index]
      let minimum_index = index
    end
    let index = index + 1
  end
  let peak_index = -1
  let peak_db = -1e30
  let peak_hz = 0
  if minimum_index ge 0
    let peak_index = minimum_index + 1
    let index = peak_index + 1
    while index lt points
      if loop_db[index] gt loop_db[peak_index]
        let peak_index = index
      end
      let index = index + 1
    end
    let peak_db = loop_db[peak_index]
    let peak_hz = 10^log_hz[peak_index]
  end

  * A peak of Q near 20 can read several dB low between two points of the sweep, so a second sweep finds its top.
  if peak_index gt 0 and peak_index lt points - 1
    let zoom_low_hz = 10^log_hz[peak_index - 1]
    let zoom_high_hz = 10^log_hz[peak_index + 1]
    set zoom_low_hz = $&zoom_low_hz
    set zoom_high_hz = $&zoom_high_hz
    alter vprobe acmag=1
    alter iprobe acmag=0
    {{ loop_gain("ac lin %d $zoom_low_hz $zoom_high_hz" | format(zoom_points)) | indent(4) }}
    set zoom_plot = $curplot
    let zoom_peak_db = vecmax(loop_db)
    let zoom_peak_hz = vecmax((loop_db eq zoom_peak_db)*real(frequency))
    setplot $sweep_plot
    let zoom_peak_db = {$zoom_plot}.zoom_peak_db
    let zoom_peak_hz = {$zoom_plot}.zoom_peak_hz
    if zoom_peak_db gt peak_db
      let peak_db = zoom_peak_db
      let peak_hz = zoom_peak_hz
    end
  end

  * gain margin, the greater of the two, or the top of the sweep
  if phase_gain_hz eq 0 and peak_hz eq 0
    let gain_margin_db = loop_db[points - 1]
    let gain_margin_hz = 10^log_hz[points - 1]
    echo "gain_margin_db read at the top of the sweep, $&gain_margin_hz Hz"
  else
    if phase_gain_db ge peak_db
      let gain_margin_db = phase_gain_db
      let gain_margin_hz = phase_gain_hz
      echo "gain_margin_db read where the phase passes an odd multiple of -180 deg, $&gain_margin_hz Hz"
    else
      let gain_margin_db = peak_db
      let gain_margin_hz = peak_hz
      echo "gain_margin_db read at the peak beyond the first local minimum, $&gain_margin_hz Hz"
    end
  end
  print gain_margin_db

  * the phase margin holds only for a loop that stays below 0 dB beyond its first crossing
  let refused = 0
  if return_count gt 0
    echo "Error: pm_deg not measured, the loop gain rises through 0 dB again at $&return_hz Hz"
    let refused = 1
  else
    if gain_margin_db ge 0
      echo "Error: pm_deg not measured, the loop gain returns to $&gain_margin_db dB at $&gain_margin_hz Hz between sweep points"
      let refused = 1
    end
  end
  if outside_count gt 0
    echo "Error: pm_deg not measured, a downward crossing has a margin of $&outside_margin deg, outside 0 deg to 180 deg"
    let refused = 1
  end
  if refused eq 0
    let pm_deg = least_margin
    print pm_deg
  end
end
end
.endc
.end
