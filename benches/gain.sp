GRISA gain: residue gain probed at code 8 and at the code that the production trim picks
.include blocks/grisa_analog.sp
.include benches/common/sequencer_cosim.sp
.include benches/common/grisa_cosim.sp
.include benches/common/fixture.sp
.include benches/common/stimulus.sp

* Conversions 0 to 9 trim. Conversions 10 to 13 stay in test mode with +50 mV
* on each step up and -50 mV on each step down, which leaves residues of
* -50 mV and +50 mV at the amplifier: 10 and 11 at code 8, 12 and 13 at the
* chosen code.
.param dly_code = 6
.param lev0 = 0.05
.param lev1 = -0.05
.param lev2 = 0.05
.param lev3 = -0.05
vtest test 0 {vdd}
vstair stair 0 pwl(0 0 {tmove + 10*tconv} 0 {tmove + 10*tconv + 100p} {lev0}
+ {tmove + 11*tconv} {lev0} {tmove + 11*tconv + 100p} {lev1}
+ {tmove + 12*tconv} {lev1} {tmove + 12*tconv + 100p} {lev2}
+ {tmove + 13*tconv} {lev2} {tmove + 13*tconv + 100p} {lev3})

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
source benches/common/settings.ctl
let run_stop = t_first + 14*t_conv + 10e-9
source benches/common/trim.ctl
let dly_value = 8
source benches/common/set_code.ctl
let boundary = t_first + 12*t_conv - t_move
stop when time = $&boundary
resume
let dly_value = trim_code
source benches/common/set_code.ctl
resume

source benches/common/word.ctl
let code_first = 11
let code_count = 2
set probefile = probes_untrimmed.txt
source benches/common/probe.ctl
let code_first = 13
set probefile = probes_trimmed.txt
source benches/common/probe.ctl
.endc
.end
