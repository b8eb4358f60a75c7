*ng_script
* Production trim: a test-mode gain reading at five delay codes around
* trim_center, a straight line through the readings, and the code nearest to
* trim_target. Starts the transient (to run_stop) with the test pin high and
* the trim pins at trim_center - 2; conversions 0 to 9 are the five step-up
* and step-down pairs. Returns paused 2 ns before conversion 10, with the
* trim pins at the chosen code, and leaves trim_code, trim.txt and trim_choice.txt.

let pair = 1
let boundary = t_first + 2*t_conv - t_move
stop when time = $&boundary
tran 0.5n $&run_stop
while pair lt 5
  let dly_value = trim_center - 2 + pair
  source benches/common/set_code.ctl
  let boundary = t_first + (2*pair + 2)*t_conv - t_move
  stop when time = $&boundary
  resume
  let pair = pair + 1
end

source benches/common/word.ctl
let readings = vector(5)*0
let codes = vector(5) + trim_center - 2
let pair = 0
while pair lt 5
  let this_code = trim_center - 2 + pair
  let pulse_up = 2*pair + 1
  let pulse_down = pulse_up + 1
  meas tran tup when v(dvalid)=vth rise=$&pulse_up
  meas tran tdown when v(dvalid)=vth rise=$&pulse_down
  let tup = tup + 2.5e-9
  let tdown = tdown + 2.5e-9
  meas tran word_up find word at=$&tup
  meas tran word_down find word at=$&tdown
  if word_up lt 256 | word_up ge 512 | word_down ge 256
    echo "ERROR: test conversions out of order at delay code $&this_code"
    quit
  end
  let readings[pair] = (word_down - (word_up - 256))/32
  echo "$&this_code $&word_up $&word_down" >> trim.txt
  let pair = pair + 1
end

let code_mean = mean(codes)
let reading_mean = mean(readings)
let slope = mean((codes - code_mean)*(readings - reading_mean))/mean((codes - code_mean)*(codes - code_mean))
let intercept = reading_mean - slope*code_mean
if slope le 0
  echo "ERROR: test-mode gain does not rise with the delay code"
  quit
end
let trim_code = floor((trim_target - intercept)/slope + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 15
  let trim_code = 15
end
echo "$&trim_code $&trim_target" > trim_choice.txt
let dly_value = trim_code
source benches/common/set_code.ctl
