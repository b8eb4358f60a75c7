GRISA trim_range: production trim at one operating point, the gain at the chosen code and the drains' common mode
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* Test mode throughout, input shorted at vcm. The trim takes 7 conversions and one pair
* runs at the chosen code. The untrimmed gain is the trim's own first pair at code 8.
.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
save v(inp_s) v(inn_s)
save v(xdut.xanalog.xamp.dp) v(xdut.xanalog.xamp.dn) v(xdut.xanalog.xamp.en)
* steps of up to 0.1 ns, as in the gain bench
let t_step = 0.1n
let run_stop = t_first + 10*t_conv
source benches/common/trim.ctl

* pair at the chosen code
let conversion = trim_end + 2
let t_end = t_first + conversion*t_conv
stop when time = $&t_end
resume

source benches/common/word.ctl
let code_count = 2
let code_first = 1
set probefile = probes_first.txt
source benches/common/probe.ctl
let code_first = trim_end + 1
set probefile = probes_trimmed.txt
source benches/common/probe.ctl

* drains' common mode over each integration of the trimmed pair, and where it ends
let drain_mid = (v(xdut.xanalog.xamp.dp) + v(xdut.xanalog.xamp.dn))/2
let pulse = trim_end + 1
let drain_sum = 0
let drain_low = vdd_level
let drain_high = 0
while pulse lt trim_end + 3
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let t_look = tvalid - 10*t_clk - 0.2e-9
  meas tran t_on when v(xdut.xanalog.xamp.en)=vth rise=1 td=$&t_look
  meas tran t_off when v(xdut.xanalog.xamp.en)=vth fall=1 td=$&t_look
  meas tran mid_avg avg drain_mid from=$&t_on to=$&t_off
  meas tran mid_end find drain_mid at=$&t_off
  let drain_sum = drain_sum + mid_avg
  let drain_low = min(drain_low, mid_end)
  let drain_high = max(drain_high, mid_end)
  let pulse = pulse + 1
end
let drain_cm = drain_sum/2
let drain_cm_offset = drain_cm - vdd_level/2
echo "drain_cm = $&drain_cm"
echo "drain_cm_offset = $&drain_cm_offset"
echo "drain_cm_end_low = $&drain_low"
echo "drain_cm_end_high = $&drain_high"
.endc
.end
