GRISA stress: DC inputs in 3 mV steps towards the top and the bottom of full scale, after trim
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s)
let t_step = 0.5n
let step_count = 8
let run_stop = t_first + (2*step_count + 9)*t_conv
source benches/common/trim.ctl

* eight levels from 0.776 V up to 0.797 V, then the same towards the bottom
let levels = vector(2*step_count)
let item = 0
while item lt step_count
  let levels[item] = 0.776 + 0.003*item
  let levels[item + step_count] = -0.776 - 0.003*item
  let item = item + 1
end

* test mode ends with the trim
set pin = vtest
let pin_from = vdd_level
let pin_to = 0
source benches/common/move_pin.ctl

set pin = vstair
let stair_now = 0
let item = 0
while item lt 2*step_count
  let pin_at = t_first + (trim_end + item)*t_conv - t_move
  if item gt 0
    stop when time = $&pin_at
    resume
  end
  let pin_from = stair_now
  let pin_to = levels[item]
  source benches/common/move_pin.ctl
  let stair_now = levels[item]
  let item = item + 1
end
let t_end = t_first + (trim_end + 2*step_count)*t_conv
stop when time = $&t_end
resume

source benches/common/word.ctl
let code_first = trim_end + 1
let code_count = 2*step_count
set codefile = conversions.txt
source benches/common/read_codes.ctl
echo "conversions = $&code_count"
rusage all
.endc
.end
