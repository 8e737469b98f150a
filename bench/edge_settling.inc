* First load edge settling

* Edge window from the deck's load timing
.csparam settle_start={rise1}
.csparam settle_end={fall1}

.control
* Settling time (settle_us): the time from the start of the edge (rise1) to
* the last moment before the release (fall1) at which VOUT enters the band of
* 1 % of the final value around the final value, where the final value is
* VOUT at fall1. It is 0 when VOUT never leaves that band.

* Second dip (second_dip_mv): the final value less the lowest VOUT after the
* first local maximum that follows the first minimum. A minimum or maximum
* counts only once VOUT has turned back from it by settle_turn, so ripple
* from the solver after settling makes none, and a dip shallower than
* settle_turn is 0.
let settle_turn = 0.5m

* Copy the waveform
* A copy that fails keeps its one-point sentinel, which the length check
* below rejects, so a missing run or node gives no figure instead of 0.
let settle_time = 0
let settle_vout = 0
let settle_time = time
let settle_vout = v(vout)
let settle_points = length(settle_time)
let settle_valid = 0

* Interpolate the final value at fall1
let settle_final = 0
if settle_points > 1 & length(settle_vout) = settle_points
  let settle_index = 1
  while settle_index < settle_points
    if settle_time[settle_index] >= settle_end
      let settle_before = settle_index - 1
      let settle_span = settle_time[settle_index] - settle_time[settle_before]
      let settle_fraction = (settle_end - settle_time[settle_before]) / settle_span
      let settle_step = settle_vout[settle_index] - settle_vout[settle_before]
      let settle_final = settle_vout[settle_before] + settle_fraction * settle_step
      let settle_valid = 1
      break
    end
    let settle_index = settle_index + 1
  end
end

* Walk the edge window once
* Phase 0 looks for the first minimum, phase 1 for the local maximum after
* it, and phase 2 keeps the lowest point after that maximum.
if settle_valid > 0 & settle_time[0] <= settle_start
  let settle_band = 0.01 * settle_final
  let settle_outside = -1
  let settle_phase = 0
  let settle_extreme = 0
  let settle_lowest = settle_final
  let settle_inside_points = 0
  let settle_index = 0
  while settle_index < settle_points
    let settle_now = settle_time[settle_index]
    if settle_now > settle_end
      break
    end
    if settle_now >= settle_start
      let settle_value = settle_vout[settle_index]
      let settle_inside_points = settle_inside_points + 1

      * Remember the last point outside the band
      if abs(settle_value - settle_final) > settle_band
        let settle_outside = settle_index
      end

      * Track the extremes
      if settle_inside_points = 1
        let settle_extreme = settle_value
      end
      if settle_phase = 0
        if settle_value < settle_extreme
          let settle_extreme = settle_value
        end
        if settle_value > settle_extreme + settle_turn
          let settle_phase = 1
          let settle_extreme = settle_value
        end
      else
        if settle_phase = 1
          if settle_value > settle_extreme
            let settle_extreme = settle_value
          end
          if settle_value < settle_extreme - settle_turn
            let settle_phase = 2
          end
        end
        if settle_phase = 2
          if settle_value < settle_lowest
            let settle_lowest = settle_value
          end
        end
      end
    end
    let settle_index = settle_index + 1
  end
  if settle_inside_points < 2
    let settle_valid = 0
  end
else
  let settle_valid = 0
end

* Report both figures, or say why there are none
if settle_valid > 0
  * Interpolate the entry into the band after the last point outside it
  let settle_us = 0
  if settle_outside >= 0
    let settle_after = settle_outside + 1
    let settle_out_value = settle_vout[settle_outside]
    let settle_in_value = settle_vout[settle_after]
    let settle_edge = settle_final + settle_band
    if settle_out_value < settle_final
      let settle_edge = settle_final - settle_band
    end
    let settle_fraction = (settle_edge - settle_out_value) / (settle_in_value - settle_out_value)
    let settle_entry = settle_time[settle_outside] + settle_fraction * (settle_time[settle_after] - settle_time[settle_outside])
    let settle_us = (settle_entry - settle_start) * 1e6
  end
  echo "settle_us = $&settle_us"

  let second_dip_mv = 0
  if settle_final - settle_lowest >= settle_turn
    let second_dip_mv = (settle_final - settle_lowest) * 1000
  end
  echo "second_dip_mv = $&second_dip_mv"
else
  echo "No settling figures: VOUT does not cover the first edge up to its release"
end
.endc
