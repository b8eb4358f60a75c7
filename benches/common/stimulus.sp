* GRISA bench stimulus: the channel with its enable, reset and trim pins and input drivers
* Each bench gives the test pin's source and the node stair, the input in volts differential.

.param dly_code = 8
.param trst = 11n

xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid grisa_cosim

* enable and reset
ven en 0 {vdd}
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})

* trim pins, moved by set_code.ctl during the run
vdly0 dly0 0 {vdd*bit(dly_code, 0)}
vdly1 dly1 0 {vdd*bit(dly_code, 1)}
vdly2 dly2 0 {vdd*bit(dly_code, 2)}
vdly3 dly3 0 {vdd*bit(dly_code, 3)}

* inputs, 50 ohm a side
einp inp_s 0 vol = 'vcm_level + v(stair)/2'
rinp inp_s inp 50
einn inn_s 0 vol = 'vcm_level - v(stair)/2'
rinn inn_s inn 50
rstair stair 0 1meg
