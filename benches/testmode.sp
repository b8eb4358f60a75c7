GRISA testmode: test-mode gain reading against the residue gain probed in the same conversions
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* two step-up and step-down pairs at the first trim code from reset, input shorted at vcm
.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
save v(inp_s) v(inn_s)
let t_end = t_first + 4*t_conv
tran 0.5n $&t_end

source benches/common/word.ctl
let code_first = 1
let code_count = 4
set probefile = probes.txt
source benches/common/probe.ctl
.endc
.end
