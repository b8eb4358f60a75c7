GRISA convert: 16 DC inputs over full scale and two beyond it, after trim
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* The trim runs in test mode with the input at vcm. The 18 conversions after it take
* inputs at code centres of the ideal transfer and 0.1 V beyond each end of full scale.
.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s)
let t_step = 0.5n
let run_stop = t_first + 26*t_conv
source benches/common/trim.ctl

* input codes
let levels = vector(18)
let levels[0] = 25
let levels[1] = 90
let levels[2] = 156
let levels[3] = 221
let levels[4] = 286
let levels[5] = 352
let levels[6] = 417
let levels[7] = 482
let levels[8] = 547
let levels[9] = 613
let levels[10] = 678
let levels[11] = 743
let levels[12] = 809
let levels[13] = 874
let levels[14] = 939
let levels[15] = 1004
let levels = (levels - 511.5)*1.6/1024
let levels[16] = 0.9
let levels[17] = -0.9

* test mode ends with the trim
set pin = vtest
let pin_from = vdd_level
let pin_to = 0
source benches/common/move_pin.ctl

set pin = vstair
let stair_now = 0
let item = 0
while item lt 18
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
let t_end = t_first + (trim_end + 18)*t_conv
stop when time = $&t_end
resume

source benches/common/word.ctl
let code_first = trim_end + 1
let code_count = 18
set codefile = conversions.txt
source benches/common/read_codes.ctl
.endc
.end
