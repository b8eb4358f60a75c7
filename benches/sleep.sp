GRISA sleep: current with enable low and the clock running, gate-level sequencer
.include blocks/grisa_analog.sp
.include blocks/grisa.sp
.include benches/common/fixture.sp

.param dly_code = 8

xdut vdda vddd 0 inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid grisa

* One conversion with enable high leaves every latch in a decided state, as in
* use; enable then falls and stays low with the clock running.
ven en 0 pwl(0 0 1n 0 1.05n {vdd} 130n {vdd} 130.05n 0)
vrst rst_n 0 {vdd}
vtest test 0 0
vdly0 dly0 0 {vdd*bit(dly_code, 0)}
vdly1 dly1 0 {vdd*bit(dly_code, 1)}
vdly2 dly2 0 {vdd*bit(dly_code, 2)}
vdly3 dly3 0 {vdd*bit(dly_code, 3)}
vinp inp_s 0 {vcm_level + 0.3}
rinp inp_s inp 50
vinn inn_s 0 {vcm_level - 0.3}
rinn inn_s inn 50

.control
save i(vvdda) i(vvddd) i(vcm_src) i(vrefp_src) i(vrefn_src)
tran 0.1n 350n

* Each source's mean current over the last 20 clock cycles, 120 ns after
* enable fell, added in magnitude so that a reference that sinks current still counts.
meas tran idda avg i(vvdda) from=250n to=350n
meas tran iddd avg i(vvddd) from=250n to=350n
meas tran icm avg i(vcm_src) from=250n to=350n
meas tran irefp avg i(vrefp_src) from=250n to=350n
meas tran irefn avg i(vrefn_src) from=250n to=350n
let idle_ua = (abs(idda) + abs(iddd) + abs(icm) + abs(irefp) + abs(irefn))*1e6
echo "idle_ua = $&idle_ua"
.endc
.end
