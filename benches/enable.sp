GRISA enable: ten conversions after enable rises, then an interrupted conversion
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* The clock runs from the start and the reset is released early. Enable rises at
* ten, so the first conversion starts on the third falling clock edge after it, at
* tstart. It falls in the low clock phase halfway through the eleventh conversion and
* comes back 30 ns later.
.param trst = 1n
.param ten = 61n
.param tstart = 72.5n
.param vin_start = {(700 - 511.5)*1.6/1024}
.csparam t_en = {ten}
.csparam t_start = {tstart}

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(en)
let t_drop = t_start + 10.5*t_conv + 1e-9
let t_back = t_drop + 30e-9
let t_end = t_drop + 105e-9
let t_on = t_en + t_edge
let t_off = t_drop + t_edge
let t_again = t_back + t_edge
alter @ven[pwl] = [ 0 0 $&t_en 0 $&t_on $&vdd_level $&t_drop $&vdd_level $&t_off 0 $&t_back 0 $&t_again $&vdd_level ]
tran 0.5n $&t_end

source benches/common/word.ctl
let code_first = 1
let code_count = 10
set codefile = conversions.txt
source benches/common/read_codes.ctl

* dvalid pulses from the drop of enable to 100 ns after it
meas tran tdrop when v(en)=vth fall=1
let tlate = tdrop + 100e-9
meas tran valid_before integ v(dvalid) from=0 to=$&tdrop
meas tran valid_after integ v(dvalid) from=0 to=$&tlate
let interrupted = (valid_after - valid_before)/(vth*2*t_clk)
echo "$&tdrop $&interrupted" > interrupt.txt
.endc
.end
