GRISA testmode: test-mode gain reading against the gain probed in the same conversions
.include blocks/grisa_analog.sp
.include benches/common/sequencer_cosim.sp
.include benches/common/grisa_cosim.sp
.include benches/common/fixture.sp
.include benches/common/stimulus.sp

* two step-up and step-down pairs at code 8, input shorted at vcm
vtest test 0 {vdd}
vstair stair 0 0

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
tran 0.5n 0.44u
source benches/common/word.ctl
let code_first = 1
let code_count = 4
set probefile = probes.txt
source benches/common/probe.ctl
.endc
.end
