* GRISA channel under test with its pin sources and loads
* The deck includes top_rtl.sp or top_gates.sp first, which defines grisa.

.param test_start = 0
.param dly_start = {trim_first_code}
.param vin_start = 0

xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid grisa

* 200 MHz clock with 50 ps edges, rising at multiples of tclk; the macro's own
* clock gate is its input buffer
vclk clk_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_s clk {pin_res}
cclk clk 0 {pin_cap}

* control pins
* The control section moves en, test and the trim pins with move_pin.ctl, which
* rewrites each source's PWL from the current time on.
vrst rst_n_s 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
rrst rst_n_s rst_n {pin_res}
crst rst_n 0 {pin_cap}
ven en_s 0 pwl(0 {vdd} 1n {vdd})
ren en_s en {pin_res}
cen en 0 {pin_cap}
vtest test_s 0 pwl(0 {vdd*test_start} 1n {vdd*test_start})
rtest test_s test {pin_res}
ctest test 0 {pin_cap}
vdly0 dly0_s 0 pwl(0 {vdd*bit(dly_start, 0)} 1n {vdd*bit(dly_start, 0)})
rdly0 dly0_s dly0 {pin_res}
cdly0 dly0 0 {pin_cap}
vdly1 dly1_s 0 pwl(0 {vdd*bit(dly_start, 1)} 1n {vdd*bit(dly_start, 1)})
rdly1 dly1_s dly1 {pin_res}
cdly1 dly1 0 {pin_cap}
vdly2 dly2_s 0 pwl(0 {vdd*bit(dly_start, 2)} 1n {vdd*bit(dly_start, 2)})
rdly2 dly2_s dly2 {pin_res}
cdly2 dly2 0 {pin_cap}
vdly3 dly3_s 0 pwl(0 {vdd*bit(dly_start, 3)} 1n {vdd*bit(dly_start, 3)})
rdly3 dly3_s dly3 {pin_res}
cdly3 dly3 0 {pin_cap}

* input, 50 ohm a side; vstair sets the differential input in volts
vstair stair 0 pwl(0 {vin_start} 1n {vin_start})
einp inp_s 0 vol = 'vcm_level + v(stair)/2'
rinp inp_s inp 50
einn inn_s 0 vol = 'vcm_level - v(stair)/2'
rinn inn_s inn 50

* output loads, about one gate input and its wire each
cld0 dout0 0 5f
cld1 dout1 0 5f
cld2 dout2 0 5f
cld3 dout3 0 5f
cld4 dout4 0 5f
cld5 dout5 0 5f
cld6 dout6 0 5f
cld7 dout7 0 5f
cld8 dout8 0 5f
cld9 dout9 0 5f
cldv dvalid 0 5f
