GRISA linearity: eight inputs straddling four coarse transitions, after trim
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
let t_step = 0.5n
let run_stop = t_first + 29*t_conv
source benches/common/trim.ctl

* Transitions between coarse sums 3|4, 7|8, 8|9 and 12|13, each bracketed +-32 mV
* around its nominal place. Two bisection steps of four conversions leave brackets
* of 16 mV, and the final pair of each transition takes both ends of its bracket.
let below = vector(4)
let below[0] = 3
let below[1] = 7
let below[2] = 8
let below[3] = 12
let low = (below - 7.5)*0.1 - 0.032
let high = low + 0.064
let middle = (low + high)/2

* test mode ends with the trim
set pin = vtest
let pin_from = vdd_level
let pin_to = 0
source benches/common/move_pin.ctl

set pin = vstair
let stair_now = 0
let slot = 0
while slot lt 16
  let conversion = trim_end + slot
  let pin_at = t_first + conversion*t_conv - t_move
  if slot gt 0
    stop when time = $&pin_at
    resume
  end
  if slot eq 4 | slot eq 8
    source benches/common/word.ctl
    let pulse_first = conversion - 3
    source benches/common/bisect.ctl
  end
  if slot lt 8
    let transition = slot - 4*floor(slot/4)
    let level = middle[transition]
  else
    let pair = floor((slot - 8)/2)
    if slot - 8 - 2*pair eq 0
      let level = low[pair]
    else
      let level = high[pair]
    end
  end
  let pin_from = stair_now
  let pin_to = level
  source benches/common/move_pin.ctl
  let stair_now = level
  let slot = slot + 1
end
let t_end = t_first + (trim_end + 16)*t_conv
stop when time = $&t_end
resume

source benches/common/word.ctl
let code_first = trim_end + 9
let code_count = 8
set codefile = conversions.txt
source benches/common/read_codes.ctl
set probefile = probes.txt
source benches/common/probe.ctl
.endc
.end
