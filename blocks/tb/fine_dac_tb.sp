* fine_dac_tb: MSB step settling and top-plate attenuation with the real loads

.include blocks/residue_amp.sp

vsup vdd 0 {vdd}
vss vss 0 0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 2
ccm vcm 0 1n
vrp vrefp_src 0 {vdd/2+0.4*1.02}
rrp vrefp_src vrefp 2
crp vrefp 0 1n
vrn vrefn_src 0 {vdd/2-0.4*1.02}
rrn vrefn_src vrefn 2
crn vrefn 0 1n

* residue amplifier held off with its reset released, so the top plates float as in a fine conversion
vrst rst_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xbrst rst rst_src vdd vss sg13g2_buf_2
xamp vcm vcm topp topn vss rst vss vss vss vss vcm vdd vss residue_amp
xcmp topp topn vss vss cmpp cmpn vdd vss fine_comparator

* MSB decision "topp > topn" at 10 ns, then weight 32 the other way at 20 ns
vfp0 fp0_src 0 pwl(0 0 10n 0 10.05n {vdd})
vfn1 fn1_src 0 pwl(0 0 20n 0 20.05n {vdd})
xbfp0 fp0 fp0_src vdd vss sg13g2_buf_2
xbfn1 fn1 fn1_src vdd vss sg13g2_buf_2
xdut topp topn fp0 vss vss vss vss vss vss vss fn1 vss vss vss vss vss vrefp vrefn vdd vss fine_dac

.option method=gear reltol=1e-4
.control
tran 5p 30n
let vtop = v(topp) - v(topn)
meas tran v0 find vtop at=9.9n
meas tran v1_25 find vtop at=12.6n
meas tran v1 find vtop at=19.9n
meas tran v2_25 find vtop at=22.6n
meas tran v2 find vtop at=29.9n
let vref = v(vrefp) - v(vrefn)
meas tran vr find vref at=9.9n
let msb_step_mv = 1000 * (v1 - v0)
let lsb_mv = -msb_step_mv / 64
let msb_settle_lsb = abs(v1_25 - v1) / abs(lsb_mv / 1000)
let w32_settle_lsb = abs(v2_25 - v2) / abs(lsb_mv / 1000)
let w32_ratio = (v2 - v1) / (v1 - v0)
let parasitic_pct = 100 * (0.5 * vr / abs(v1 - v0) - 1)
echo "msb_step_mv = $&msb_step_mv"
echo "lsb_mv = $&lsb_mv"
echo "msb_settle_lsb = $&msb_settle_lsb"
echo "w32_settle_lsb = $&w32_settle_lsb"
echo "w32_ratio = $&w32_ratio"
echo "parasitic_pct = $&parasitic_pct"
.endc
.end
