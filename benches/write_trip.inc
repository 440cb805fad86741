* WORD-LINE TRIP
* Needs trip_difference, Q minus QB of the written cell arranged to start positive, and
* trip_word_line, both over the current DC sweep of its word line. Leaves trip_value, the
* word-line voltage where the difference first falls through zero, or ends the run.
let trip_count = length(trip_difference)
let trip_value = -1
let trip_index = 1
while trip_index < trip_count
  if trip_difference[trip_index] <= 0
    let trip_before = trip_difference[trip_index - 1]
    let trip_after = trip_difference[trip_index]
    let trip_rise = trip_word_line[trip_index] - trip_word_line[trip_index - 1]
    let trip_value = trip_word_line[trip_index - 1] + trip_rise * trip_before / (trip_before - trip_after)
    break
  end
  let trip_index = trip_index + 1
end
if trip_value < 0
  echo "write_trip: the cell does not flip by the end of the word-line sweep, so there is no margin"
  quit 1
end
