* ROTATED-AXIS SNM
* Needs the variable cell_supply and, in the circuit, the sweep source vu with the forcing
* resistors rforce_q and rforce_qb. Leaves snm_value, the smaller lobe in V, and both lobes.
let snm_half = $cell_supply / sqrt(2)
let snm_low = -snm_half
let snm_step = 2 * snm_half / 400
set snm_low = "$&snm_low"
set snm_high = "$&snm_half"
set snm_step = "$&snm_step"
alter rforce_q = 1e-3
alter rforce_qb = 1e15
dc vu $snm_low $snm_high $snm_step
let snm_first = (v(q) + v(qb)) / sqrt(2)
set snm_first_plot = $curplot
alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vu $snm_low $snm_high $snm_step
alter rforce_qb = 1e15
let snm_difference = {$snm_first_plot}.snm_first - (v(q) + v(qb)) / sqrt(2)

* EYE LOBES
* Take the lobes on either side of a crossing where the difference falls through zero, each up to
* the next crossing. In a read the forced node passes the rail beyond the stable points, and the
* slivers there belong to no lobe. Where the difference falls through zero more than once, keep
* the crossing with the greatest smaller lobe. A monostable cell leaves all three at zero.
let snm_count = length(snm_difference)
let snm_value = 0
let snm_positive = 0
let snm_negative = 0
let snm_index = 0
while snm_index < snm_count - 1
  if snm_difference[snm_index] > 0 & snm_difference[snm_index + 1] <= 0
    let snm_left = snm_index
    let snm_left_lobe = 0
    while snm_left >= 0
      if snm_difference[snm_left] <= 0
        break
      end
      let snm_left_lobe = max(snm_left_lobe, snm_difference[snm_left])
      let snm_left = snm_left - 1
    end
    let snm_right = snm_index + 1
    let snm_right_lobe = 0
    while snm_right < snm_count
      if snm_difference[snm_right] > 0
        break
      end
      let snm_right_lobe = max(snm_right_lobe, -snm_difference[snm_right])
      let snm_right = snm_right + 1
    end
    if min(snm_left_lobe, snm_right_lobe) / sqrt(2) > snm_value
      let snm_positive = snm_left_lobe / sqrt(2)
      let snm_negative = snm_right_lobe / sqrt(2)
      let snm_value = min(snm_positive, snm_negative)
    end
  end
  let snm_index = snm_index + 1
end
