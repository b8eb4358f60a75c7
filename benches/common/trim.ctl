*ng_script
* Production trim in test mode. Expects test high and the trim pins at trim_first_code
* from the start, and t_step and run_stop. Leaves the transient paused at pin_at, before
* conversion trim_end, with the trim pins moving to trim_code there, and writes trim.txt
* (code, step-up word, step-down word) and trim_choice.txt.

* first pair at the first code
let dly_now = trim_first_code
let trim_end = 2
let pin_at = t_first + trim_end*t_conv - t_move
stop when time = $&pin_at
tran $&t_step $&run_stop

* five codes centred on the code that the first reading predicts
source benches/common/word.ctl
let pulse_up = 1
source benches/common/read_pair.ctl
let first_reading = pair_reading
echo "$&trim_first_code $&word_up $&word_down" > trim.txt
let predicted = floor(trim_first_code + (trim_target/first_reading - 1)/trim_step + 0.5)
let lowest = predicted - 2
if lowest lt 0
  let lowest = 0
end
if lowest gt 11
  let lowest = 11
end

* one pair at each code, the first pair reused
let codes = vector(5) + lowest
let readings = vector(5)*0
let item = 0
while item lt 5
  let dly_value = lowest + item
  if dly_value eq trim_first_code
    let readings[item] = first_reading
  else
    source benches/common/set_code.ctl
    let trim_end = trim_end + 2
    let pin_at = t_first + trim_end*t_conv - t_move
    stop when time = $&pin_at
    resume
    source benches/common/word.ctl
    let pulse_up = trim_end - 1
    source benches/common/read_pair.ctl
    let readings[item] = pair_reading
    echo "$&dly_value $&word_up $&word_down" >> trim.txt
  end
  let item = item + 1
end

* line through the readings, and the nearest code
let code_mean = mean(codes)
let reading_mean = mean(readings)
let slope = mean((codes - code_mean)*(readings - reading_mean))/mean((codes - code_mean)*(codes - code_mean))
let intercept = reading_mean - slope*code_mean
if slope le 0
  echo "ERROR: the test-mode gain does not rise with the delay code"
  quit 1
end
let trim_code = floor((trim_target - intercept)/slope + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 15
  let trim_code = 15
end
echo "$&trim_code $&trim_target $&trim_step" > trim_choice.txt
let dly_value = trim_code
source benches/common/set_code.ctl
