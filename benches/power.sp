GRISA power: five conversions at 10 MS/s with the gate-level sequencer
.include blocks/grisa_analog.sp
.include blocks/grisa.sp
.include benches/common/fixture.sp

.param dly_code = 8
.param trst = 11n
.param lsb = {1.6/1024}
.param lev0 = {(130 - 511.5)*lsb}
.param lev1 = {(900 - 511.5)*lsb}
.param lev2 = {(505 - 511.5)*lsb}
.param lev3 = {(333 - 511.5)*lsb}
.param lev4 = {(701 - 511.5)*lsb}

xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid grisa

ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
vtest test 0 0
vdly0 dly0 0 {vdd*bit(dly_code, 0)}
vdly1 dly1 0 {vdd*bit(dly_code, 1)}
vdly2 dly2 0 {vdd*bit(dly_code, 2)}
vdly3 dly3 0 {vdd*bit(dly_code, 3)}

* five codes spread over the range, one a conversion
vstair stair 0 pwl(0 {lev0}
+ {tmove + 1*tconv} {lev0} {tmove + 1*tconv + 100p} {lev1}
+ {tmove + 2*tconv} {lev1} {tmove + 2*tconv + 100p} {lev2}
+ {tmove + 3*tconv} {lev2} {tmove + 3*tconv + 100p} {lev3}
+ {tmove + 4*tconv} {lev3} {tmove + 4*tconv + 100p} {lev4})
rstair stair 0 1meg
einp inp_s 0 vol = 'vcm_level + v(stair)/2'
rinp inp_s inp 50
einn inn_s 0 vol = 'vcm_level - v(stair)/2'
rinn inn_s inn 50

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd)
save v(vdda) v(vcm_s) v(vrefp_s) v(vrefn_s) i(vvdda) i(vvddd) i(vcm_src) i(vrefp_src) i(vrefn_src)
tran 0.1n 0.56u
source benches/common/word.ctl
let code_first = 1
let code_count = 5
set codefile = conversions.txt
source benches/common/read_codes.ctl

* Power drawn from every supply and reference over five whole conversions,
* from the first dvalid pulse to the sixth's place.
let drawn = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd) + v(vcm_s)*i(vcm_src) + v(vrefp_s)*i(vrefp_src) + v(vrefn_s)*i(vrefn_src))
meas tran tfirst when v(dvalid)=vth rise=1
let tlast = tfirst + 5*100e-9
meas tran power_w avg drawn from=$&tfirst to=$&tlast
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
.endc
.end
