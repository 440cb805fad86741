* TRIP POINT
* Needs trip_difference, the output of a half less half the supply, arranged to start positive,
* and trip_input, the forced input, both over the current DC sweep. Leaves trip_value, the input
* where the difference first falls through zero, or ends the run.
let trip_count = length(trip_difference)
let trip_value = -1
let trip_found = 0
let trip_index = 1
while trip_index < trip_count
  if trip_difference[trip_index] <= 0
    let trip_before = trip_difference[trip_index - 1]
    let trip_after = trip_difference[trip_index]
    let trip_step = trip_input[trip_index] - trip_input[trip_index - 1]
    let trip_value = trip_input[trip_index - 1] + trip_step * trip_before / (trip_before - trip_after)
    let trip_found = 1
    break
  end
  let trip_index = trip_index + 1
end
if trip_found = 0
  echo "trip_point: the output of the half does not cross half the supply in the sweep, so there is no trip point"
  quit 1
end
