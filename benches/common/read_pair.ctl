*ng_script
* Gain reading of the test pair whose step up gives dvalid pulse pulse_up:
* (F_down - F_up)/16. Expects word.ctl to have run on the last transient.

let pulse_down = pulse_up + 1
meas tran tup when v(dvalid)=vth rise=$&pulse_up
meas tran tdown when v(dvalid)=vth rise=$&pulse_down
let tup = tup + 1e-9
let tdown = tdown + 1e-9
meas tran word_up find word at=$&tup
meas tran word_down find word at=$&tdown
if word_up lt 256 | word_up ge 512 | word_down ge 256
  echo "ERROR: test conversions $&pulse_up and $&pulse_down are not a step up and a step down"
  quit 1
end
let pair_reading = (word_down - (word_up - 256))/16
