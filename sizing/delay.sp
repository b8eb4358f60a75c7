* one current-starved delay stage at its code-8 load, three starving mixes

vsup vdd 0 {vdd}
vss vss 0 0
vin in_src 0 pulse(0 {vdd} 1n 50p 50p 40n 80n)
xbin in in_src vdd vss sg13g2_buf_2

* series stack only, as it sits in every delay_line stage
xsw1 a1 in x1 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup1 a1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsn1 x1 vdd m1 vss sg13_lv_nmos w=1.6u l=0.5u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xsp1 vss vss m1 m1 sg13_lv_pmos w=4.8u l=0.5u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xc1 a1 vss cap_cmim w=6.22u l=6.22u  $ one stage of the line at code 8, fixed MIM plus two trim units on average
xinv1 b1 a1 vdd vss sg13g2_inv_1

* rail-gated device only
xsw2 a2 in x2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup2 a2 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xrail2 x2 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xc2 a2 vss cap_cmim w=6.22u l=6.22u
xinv2 b2 a2 vdd vss sg13g2_inv_1

* both in parallel, the delay_line stage
xsw3 a3 in x3 vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xup3 a3 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsn3 x3 vdd m3 vss sg13_lv_nmos w=1.6u l=0.5u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xsp3 vss vss m3 m3 sg13_lv_pmos w=4.8u l=0.5u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xrail3 x3 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xc3 a3 vss cap_cmim w=6.22u l=6.22u
xinv3 b3 a3 vdd vss sg13g2_inv_1

.option method=gear reltol=1e-4
.control
tran 2p 40n
meas tran ts trig v(in) val=0.5 rise=1 targ v(b1) val=0.5 rise=1
meas tran tr trig v(in) val=0.5 rise=1 targ v(b2) val=0.5 rise=1
meas tran tm trig v(in) val=0.5 rise=1 targ v(b3) val=0.5 rise=1
let delay_series_ps = ts * 1e12
let delay_rail_ps = tr * 1e12
let delay_mix_ps = tm * 1e12
echo "delay_series_ps = $&delay_series_ps"
echo "delay_rail_ps = $&delay_rail_ps"
echo "delay_mix_ps = $&delay_mix_ps"
.endc
.end
