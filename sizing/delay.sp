* one starved delay stage of residue_amp at its code-8 load, with each starving device alone and both

vsup vdd 0 {vdd}
vss vss 0 0
vin in_src 0 pulse(0 {vdd} 1n 50p 50p 40n 80n)
xbin in in_src vdd vss sg13g2_buf_2

* rail-gated NMOS alone
xpre1 a1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsw1 x1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrail1 a1 vdd x1 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
xc1 a1 vss cap_cmim w=6.97u l=6.97u
xc1u a1 vss cap_cmim w=2.77u l=2.77u  $ two trim units of the code-8 load, one instance of their area
xinv1 b1 a1 vdd vss sg13g2_inv_1

* PMOS with its gate on vss and its well on the node, alone
xpre2 a2 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsw2 x2 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xpdn2 x2 vss a2 a2 sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xc2 a2 vss cap_cmim w=6.97u l=6.97u
xc2u a2 vss cap_cmim w=2.77u l=2.77u
xinv2 b2 a2 vdd vss sg13g2_inv_1

* both, the residue_amp stage
xpre3 a3 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsw3 x3 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xrail3 a3 vdd x3 vss sg13_lv_nmos w=0.2u l=0.5u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
xpdn3 x3 vss a3 a3 sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xc3 a3 vss cap_cmim w=6.97u l=6.97u
xc3u a3 vss cap_cmim w=2.77u l=2.77u
xinv3 b3 a3 vdd vss sg13g2_inv_1

.option method=gear reltol=1e-4
.control
tran 2p 40n
let half = v(vdd)[0] / 2
meas tran tr trig v(in) val=$&half rise=1 targ v(b1) val=$&half rise=1
meas tran tp trig v(in) val=$&half rise=1 targ v(b2) val=$&half rise=1
meas tran tm trig v(in) val=$&half rise=1 targ v(b3) val=$&half rise=1
let delay_rail_ps = tr * 1e12
let delay_pdn_ps = tp * 1e12
let delay_mix_ps = tm * 1e12
echo "delay_rail_ps = $&delay_rail_ps"
echo "delay_pdn_ps = $&delay_pdn_ps"
echo "delay_mix_ps = $&delay_mix_ps"
.endc
.end
