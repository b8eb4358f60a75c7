*ng_script
* Production trim in test mode. Expects test high and the trim pins at trim_first_code
* from the start, and t_step and run_stop. Leaves the transient paused at pin_at, before
* conversion trim_end, with the trim pins moving to trim_code there, and writes trim.txt
* (delay code and output word of each test conversion) and trim_choice.txt.
*
* Test mode steps up and down in turn from reset. The first pair, at trim_first_code,
* gives the reading (F_down - F_up)/16 that predicts the code. One conversion then runs
* at each of five codes two apart, centred on that prediction, and a least-squares fit of
*   F = m + s (a + b x),   x = c - c0,   s = -1 on a step up and +1 on a step down,
* through their fine codes F gives the reading (a + b x)/8 at every code c. The fine
* path's offset m drops out as it does within a pair, and seven conversions do the work
* of a pair at each code. Codes two apart move each fine code by about one count, where
* neighbouring codes move it by half a count, so the quantisation leaves the line's slope
* and its crossing of the target less uncertain.

* first pair at the first code
let dly_now = trim_first_code
let trim_end = 2
let pin_at = t_first + trim_end*t_conv - t_move
stop when time = $&pin_at
tran $&t_step $&run_stop

source benches/common/word.ctl
let pulse_up = 1
source benches/common/read_pair.ctl
let first_reading = pair_reading
echo "$&trim_first_code $&word_up" > trim.txt
echo "$&trim_first_code $&word_down" >> trim.txt
let predicted = floor(trim_first_code + (trim_target/first_reading - 1)/trim_step + 0.5)
let lowest = predicted - 4
if lowest lt 0
  let lowest = 0
end
if lowest gt 7
  let lowest = 7
end
let centre = lowest + 4

* one conversion at each of the five codes
let codes = lowest + 2*vector(5)
let words = vector(5)*0
let item = 0
while item lt 5
  let dly_value = lowest + 2*item
  source benches/common/set_code.ctl
  let trim_end = trim_end + 1
  let pin_at = t_first + trim_end*t_conv - t_move
  stop when time = $&pin_at
  resume
  source benches/common/word.ctl
  meas tran tvalid when v(dvalid)=vth rise=$&trim_end
  let tread = tvalid + 1e-9
  meas tran trim_word find word at=$&tread
  if trim_word ge 512
    echo "ERROR: test conversion $&trim_end is neither a step up nor a step down"
    quit 1
  end
  let words[item] = trim_word
  echo "$&dly_value $&trim_word" >> trim.txt
  let item = item + 1
end

* least squares for m, a and b, by Cramer's rule on the normal equations (as means)
let up = words ge 256
let fine = words - 256*up
let s = 1 - 2*up
let sx = s*(codes - centre)
let m01 = mean(s)
let m02 = mean(sx)
let m11 = mean(s*s)
let m12 = mean(s*sx)
let m22 = mean(sx*sx)
let r0 = mean(fine)
let r1 = mean(s*fine)
let r2 = mean(sx*fine)
let det = (m11*m22 - m12*m12) - m01*(m01*m22 - m12*m02) + m02*(m01*m12 - m11*m02)
if abs(det) lt 0.1
  echo "ERROR: the trim conversions do not fix a line"
  quit 1
end
let det_a = (r1*m22 - m12*r2) - r0*(m01*m22 - m12*m02) + m02*(m01*r2 - r1*m02)
let det_b = (m11*r2 - r1*m12) - m01*(m01*r2 - r1*m02) + r0*(m01*m12 - m11*m02)
let fit_a = det_a/det
let fit_b = det_b/det
if fit_b le 0
  echo "ERROR: the test-mode gain does not rise with the delay code"
  quit 1
end
let trim_code = floor(centre + (8*trim_target - fit_a)/fit_b + 0.5)
if trim_code lt 0
  let trim_code = 0
end
if trim_code gt 15
  let trim_code = 15
end
echo "$&trim_code $&trim_target $&trim_step" > trim_choice.txt
let dly_value = trim_code
source benches/common/set_code.ctl
