GRISA gain: residue gain probed at code 8 and at the code that the production trim picks
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* Test mode throughout, input shorted at vcm, so every pair puts -50 mV and +50 mV
* on the amplifier. The trim takes 7 conversions, then one pair runs at the chosen
* code and one at the first trim code.
.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
save v(inp_s) v(inn_s)
* Steps of up to 0.1 ns: at 0.5 ns the probed chord gain of one pair came out up to 0.8 %
* off a run held to 0.1 ns, a third of the row's window.
let t_step = 0.1n
let run_stop = t_first + 12*t_conv
source benches/common/trim.ctl

* pair at the chosen code, then a pair at the first trim code
let conversion = trim_end + 2
let pin_at = t_first + conversion*t_conv - t_move
stop when time = $&pin_at
resume
let dly_value = trim_first_code
source benches/common/set_code.ctl
let conversion = conversion + 2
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
let code_first = trim_end + 3
set probefile = probes_untrimmed.txt
source benches/common/probe.ctl
.endc
.end
