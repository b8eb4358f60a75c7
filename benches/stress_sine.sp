GRISA stress: coherent near-Nyquist sine of 32 conversions at -0.5 dBFS, after trim
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

.param test_start = 1
.param sine_cycles = 13
.csparam sine_cycles = {sine_cycles}

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s)
let t_step = 0.5n
let sine_count = 32
let run_stop = t_first + (sine_count + 9)*t_conv
source benches/common/trim.ctl

* test mode ends with the trim
set pin = vtest
let pin_from = vdd_level
let pin_to = 0
source benches/common/move_pin.ctl

* The alter turns vstair from a PWL into a sine source, which starts from zero at pin_at,
* where the input has sat through the trim.
let amplitude = 0.8*10^(-0.5/20)
let frequency = sine_cycles/(sine_count*t_conv)
alter @vstair[sin] = [ 0 $&amplitude $&frequency $&pin_at ]
let t_end = t_first + (trim_end + sine_count)*t_conv
stop when time = $&t_end
resume

source benches/common/word.ctl
let code_first = trim_end + 1
let code_count = sine_count
set codefile = conversions.txt
source benches/common/read_codes.ctl
echo "sine_cycles = $&sine_cycles"
echo "conversions = $&sine_count"
rusage all
.endc
.end
