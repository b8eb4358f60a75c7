GRISA model agreement: one pair of test-mode conversions of the whole channel, residue gain probed
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include channel_top.sp
.include @ROOT@/benches/common/fixture.sp
.include @ROOT@/benches/common/channel.sp

* input shorted at vcm, test mode from reset, delay pins at the first trim code
.param test_start = 1

.control
setcs sourcepath = ( $sourcepath @ROOT@ )
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
save v(inp_s) v(inn_s) v(dly0) v(dly1) v(dly2) v(dly3)
let t_end = t_first + 2*t_conv
* Steps of up to 0.1 ns: with 0.5 ns, as in the testmode bench, the probed gain of this
* pair came out 0.8 % low at slow and 0.6 % high at fast against 0.1 ns runs.
tran 0.1n $&t_end
source benches/common/word.ctl
let code_first = 1
let code_count = 2
set probefile = probes.txt
source benches/common/probe.ctl

* delay code on the pins during the pair
let t_code = t_first + t_conv
let pins = (v(dly0) gt vth) + 2*(v(dly1) gt vth) + 4*(v(dly2) gt vth) + 8*(v(dly3) gt vth)
meas tran pair_code find pins at=$&t_code
echo "$&pair_code" > pair_code.txt
rusage all
.endc
.end
