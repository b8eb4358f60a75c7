GRISA enable: six conversions after enable rises, then an interrupted conversion
.include blocks/grisa_analog.sp
.include benches/common/sequencer_cosim.sp
.include benches/common/grisa_cosim.sp
.include benches/common/fixture.sp

.param dly_code = 8
.param trst = 1n
.param ten = 61n
.param tdrop = {ten + 6.5*tconv}
.param tback = {tdrop + 30n}
.param vdiff = {(700 - 511.5)*1.6/1024}

xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid grisa_cosim

* The clock runs from the start, enable rises at ten, falls halfway through
* the seventh conversion and comes back 30 ns later.
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd} {tdrop} {vdd} {tdrop + 50p} 0 {tback} 0 {tback + 50p} {vdd})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
vtest test 0 0
vdly0 dly0 0 {vdd*bit(dly_code, 0)}
vdly1 dly1 0 {vdd*bit(dly_code, 1)}
vdly2 dly2 0 {vdd*bit(dly_code, 2)}
vdly3 dly3 0 {vdd*bit(dly_code, 3)}

vinp inp_s 0 {vcm_level + vdiff/2}
rinp inp_s inp 50
vinn inn_s 0 {vcm_level - vdiff/2}
rinn inn_s inn 50

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd) v(en)
tran 0.5n 0.9u
source benches/common/word.ctl
let code_first = 1
let code_count = 6
set codefile = conversions.txt
source benches/common/read_codes.ctl

* dvalid pulses from the drop of enable to 100 ns after it
meas tran tdrop when v(en)=vth fall=1
let tend = tdrop + 100e-9
meas tran valid_before integ v(dvalid) from=0 to=$&tdrop
meas tran valid_after integ v(dvalid) from=0 to=$&tend
let interrupted = (valid_after - valid_before)/(vth*2*5e-9)
echo "$&tdrop $&interrupted" > interrupt.txt
.endc
.end
