GRISA convert: 16 DC inputs over full scale and two beyond it, after trim
.include blocks/grisa_analog.sp
.include benches/common/sequencer_cosim.sp
.include benches/common/grisa_cosim.sp
.include benches/common/fixture.sp
.include benches/common/stimulus.sp

* Conversions 0 to 9 trim in test mode with the input at vcm. Conversions 10
* to 25 take inputs at code centres of the ideal transfer, 26 and 27 inputs
* 0.1 V beyond each end of full scale.
.param dly_code = 6
.param lsb = {1.6/1024}
.param lev0 = {(25 - 511.5)*lsb}
.param lev1 = {(90 - 511.5)*lsb}
.param lev2 = {(156 - 511.5)*lsb}
.param lev3 = {(221 - 511.5)*lsb}
.param lev4 = {(286 - 511.5)*lsb}
.param lev5 = {(352 - 511.5)*lsb}
.param lev6 = {(417 - 511.5)*lsb}
.param lev7 = {(482 - 511.5)*lsb}
.param lev8 = {(547 - 511.5)*lsb}
.param lev9 = {(613 - 511.5)*lsb}
.param lev10 = {(678 - 511.5)*lsb}
.param lev11 = {(743 - 511.5)*lsb}
.param lev12 = {(809 - 511.5)*lsb}
.param lev13 = {(874 - 511.5)*lsb}
.param lev14 = {(939 - 511.5)*lsb}
.param lev15 = {(1004 - 511.5)*lsb}
.param lev16 = 0.9
.param lev17 = -0.9
vtest test 0 pwl(0 {vdd} {tmove + 10*tconv} {vdd} {tmove + 10*tconv + 50p} 0)
vstair stair 0 pwl(0 0 {tmove + 10*tconv} 0 {tmove + 10*tconv + 100p} {lev0}
+ {tmove + 11*tconv} {lev0} {tmove + 11*tconv + 100p} {lev1}
+ {tmove + 12*tconv} {lev1} {tmove + 12*tconv + 100p} {lev2}
+ {tmove + 13*tconv} {lev2} {tmove + 13*tconv + 100p} {lev3}
+ {tmove + 14*tconv} {lev3} {tmove + 14*tconv + 100p} {lev4}
+ {tmove + 15*tconv} {lev4} {tmove + 15*tconv + 100p} {lev5}
+ {tmove + 16*tconv} {lev5} {tmove + 16*tconv + 100p} {lev6}
+ {tmove + 17*tconv} {lev6} {tmove + 17*tconv + 100p} {lev7}
+ {tmove + 18*tconv} {lev7} {tmove + 18*tconv + 100p} {lev8}
+ {tmove + 19*tconv} {lev8} {tmove + 19*tconv + 100p} {lev9}
+ {tmove + 20*tconv} {lev9} {tmove + 20*tconv + 100p} {lev10}
+ {tmove + 21*tconv} {lev10} {tmove + 21*tconv + 100p} {lev11}
+ {tmove + 22*tconv} {lev11} {tmove + 22*tconv + 100p} {lev12}
+ {tmove + 23*tconv} {lev12} {tmove + 23*tconv + 100p} {lev13}
+ {tmove + 24*tconv} {lev13} {tmove + 24*tconv + 100p} {lev14}
+ {tmove + 25*tconv} {lev14} {tmove + 25*tconv + 100p} {lev15}
+ {tmove + 26*tconv} {lev15} {tmove + 26*tconv + 100p} {lev16}
+ {tmove + 27*tconv} {lev16} {tmove + 27*tconv + 100p} {lev17})

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
source benches/common/settings.ctl
let run_stop = t_first + 28*t_conv + 10e-9
source benches/common/trim.ctl
resume

source benches/common/word.ctl
let code_first = 11
let code_count = 18
set codefile = conversions.txt
source benches/common/read_codes.ctl
.endc
.end
