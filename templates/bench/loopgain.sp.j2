* lcdbuf loop gain of the unity-gain connection, Tian probe
{% from "tian.j2" import probe, loop_gain %}
.param vdd={{ vdd }} vin={{ vin }} cload={{ cload }} iload={{ iload }}
{% include "setup.j2" %}

vsupply vlcd 0 {vdd}
vinp inp 0 {vin}
xdut vlcd 0 inp inn out {{ cell }}
cload out 0 {cload}
iload out 0 dc {iload}
{{ probe(probe_method) }}
* With a large steady load current ngspice can settle on a state with OUT below VSS, so OUT starts at the level.
.nodeset v(out)={vin}

* The first sweep's own operating point gives the level, so no separate op is solved. Every sweep solves its
* operating point again, and ngspice's first try at it, Newton from its own start, fails on this cell at every point
* of the spec check and takes up to a quarter of a run at the cold corners. noopiter skips it, and the gmin stepping
* starts from zero as it did after the failed try.
.options keepopinfo noopiter

.control
set num_threads=1
{{ loop_gain("ac dec %d %s %s" | format(points_per_decade, f_start, f_stop), probe_method) }}
set sweep_plot = $curplot
let out_dc_v = op1.out
let level_error = abs(op1.out - op1.inp)
print out_dc_v
let points = length(loop_db)
let log_hz = log10(real(frequency))

* Each step below works on whole vectors and loops only over the few intervals that hold a crossing, because
* ngspice interprets a loop over the sweep's points one statement at a time.
let position = vector(points - 1)
let db_low = loop_db[0, points - 2]
let db_high = loop_db[1, points - 1]
let deg_low = loop_deg[0, points - 2]
let deg_high = loop_deg[1, points - 1]
let log_low = log_hz[0, points - 2]
let log_high = log_hz[1, points - 1]

* every crossing of 0 dB, interpolated on log frequency
let is_down = (db_low ge 0) and (db_high lt 0)
let is_crossing = is_down or ((db_low lt 0) and (db_high ge 0))
let fraction = db_low/((db_low - db_high)*is_crossing + 1 - is_crossing)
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
let index = vecmin(is_crossing*position + (1 - is_crossing)*1e9)
while index lt 1e9
  let crossing_fraction = fraction[index]
  let crossing_hz = 10^(log_low[index] + crossing_fraction*(log_high[index] - log_low[index]))
  let margin = 180 + deg_low[index] + crossing_fraction*(deg_high[index] - deg_low[index])
  let crossing_count = crossing_count + 1
  if is_down[index] gt 0
    echo "crossing $&crossing_count down at $&crossing_hz Hz, margin $&margin deg"
    if down_count eq 0
      let first_down_position = index + crossing_fraction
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
  let later = is_crossing and (position gt index)
  let index = vecmin(later*position + (1 - later)*1e9)
end

* a reading at any other DC state than the follower's own is no reading of this loop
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
  let half_low = -deg_low/180
  let half_high = -deg_high/180
  let falls = half_high lt half_low
  let lowest = half_low + falls*(half_high - half_low)
  let highest = half_high + falls*(half_low - half_high)
  let first_odd = ceil(lowest)
  let first_odd = first_odd + (first_odd - 2*floor(first_odd/2) eq 0)
  let has_odd = (first_odd le highest) and (highest gt lowest) and (position ge first_down_index)
  let phase_gain_db = -1e30
  let phase_gain_hz = 0
  let index = vecmin(has_odd*position + (1 - has_odd)*1e9)
  while index lt 1e9
    let odd = first_odd[index]
    while odd le highest[index]
      let odd_fraction = (odd - half_low[index])/(half_high[index] - half_low[index])
      let gain_db = db_low[index] + odd_fraction*(db_high[index] - db_low[index])
      if index + odd_fraction ge first_down_position and gain_db gt phase_gain_db
        let phase_gain_db = gain_db
        let phase_gain_hz = 10^(log_low[index] + odd_fraction*(log_high[index] - log_low[index]))
      end
      let odd = odd + 2
    end
    let later = has_odd and (position gt index)
    let index = vecmin(later*position + (1 - later)*1e9)
  end

  * first local minimum beyond the crossing, and the highest point above it, the first where it is reached twice
  let rises = (db_high gt db_low) and (position ge first_down_index + 1)
  let minimum_index = vecmin(rises*position + (1 - rises)*1e9)
  let peak_index = -1
  let peak_db = -1e30
  let peak_hz = 0
  if minimum_index lt 1e9
    let beyond = vector(points) ge (minimum_index + 1)
    let peak_db = vecmax(beyond*loop_db - (1 - beyond)*1e30)
    let at_peak = beyond and (loop_db eq peak_db)
    let peak_index = vecmin(at_peak*vector(points) + (1 - at_peak)*1e9)
    let peak_hz = 10^log_hz[peak_index]
  end

  * A peak of Q near 20 can read several dB low between two points of the sweep, so a second sweep finds its top.
  * A peak that still stands more than {{ zoom_flat_db }} dB above both its neighbours there is narrower than that
  * sweep's spacing, so up to {{ zoom_rounds }} sweeps in all close in on it, each across the two intervals around
  * the last one's highest point.
  if peak_index gt 0 and peak_index lt points - 1
    let zoom_low_hz = 10^log_hz[peak_index - 1]
    let zoom_high_hz = 10^log_hz[peak_index + 1]
    let zoom_round = 0
    let zoom_sharp = 1
    while zoom_round lt {{ zoom_rounds }} and zoom_sharp gt 0
      set zoom_low_hz = $&zoom_low_hz
      set zoom_high_hz = $&zoom_high_hz
      alter vprobe acmag=1
      alter iprobe acmag=0
      {{ loop_gain("ac lin %d $zoom_low_hz $zoom_high_hz" | format(zoom_points), probe_method) | indent(6) }}
      set zoom_plot = $curplot
      let zoom_peak_db = vecmax(loop_db)
      let zoom_top = loop_db eq zoom_peak_db
      let zoom_at = vecmin(zoom_top*vector({{ zoom_points }}) + (1 - zoom_top)*1e9)
      let zoom_peak_hz = real(frequency[zoom_at])
      let zoom_inside = zoom_at gt 0 and zoom_at lt {{ zoom_points - 1 }}
      let zoom_sharp = 0
      if zoom_inside
        let zoom_below_hz = real(frequency[zoom_at - 1])
        let zoom_above_hz = real(frequency[zoom_at + 1])
        let zoom_step_db = zoom_peak_db - loop_db[zoom_at - 1]
        if loop_db[zoom_at + 1] gt loop_db[zoom_at - 1]
          let zoom_step_db = zoom_peak_db - loop_db[zoom_at + 1]
        end
        let zoom_sharp = zoom_step_db gt {{ zoom_flat_db }}
      end
      setplot $sweep_plot
      let zoom_peak_db = {$zoom_plot}.zoom_peak_db
      let zoom_peak_hz = {$zoom_plot}.zoom_peak_hz
      let zoom_sharp = {$zoom_plot}.zoom_sharp
      if zoom_sharp gt 0
        let zoom_low_hz = {$zoom_plot}.zoom_below_hz
        let zoom_high_hz = {$zoom_plot}.zoom_above_hz
      end
      if zoom_peak_db gt peak_db
        let peak_db = zoom_peak_db
        let peak_hz = zoom_peak_hz
      end
      let zoom_round = zoom_round + 1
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
