* residue_amp_tb: gain of the residue amplifier into the fine DAC at three delay codes

.include blocks/residue_amp.sp

vsup vdd 0 {vdd}
rcm vcm_src vcm 2
vcm vcm_src 0 {vdd/2}
ccm vcm 0 1n
vrp vrefp_src 0 {vdd/2+0.4*1.02}
rrp vrefp_src vrefp 2
crp vrefp 0 1n
vrn vrefn_src 0 {vdd/2-0.4*1.02}
rrn vrefn_src vrefn 2
crn vrefn 0 1n

* residue held on coarse-DAC-sized plates, sampled through a long gate that passes vcm at the slow corner
vinp ip_src vcm_src pwl(0n 0 71n 0 71.05n 0.025 141n 0.025 141.05n -0.025 211n -0.025 211.05n 0.05 281n 0.05 281.05n -0.05 351n -0.05 351.05n 0.025 421n 0.025 421.05n -0.025 491n -0.025 491.05n 0.05 561n 0.05 561.05n -0.05 631n -0.05 631.05n 0.025 701n 0.025 701.05n -0.025 771n -0.025 771.05n 0.05 841n 0.05 841.05n -0.05)
vinn in_src vcm_src pwl(0n -0 71n -0 71.05n -0.025 141n -0.025 141.05n 0.025 211n 0.025 211.05n -0.05 281n -0.05 281.05n 0.05 351n 0.05 351.05n -0.025 421n -0.025 421.05n 0.025 491n 0.025 491.05n -0.05 561n -0.05 561.05n 0.05 631n 0.05 631.05n -0.025 701n -0.025 701.05n 0.025 771n 0.025 771.05n -0.05 841n -0.05 841.05n 0.05)
rsp ip_src ip 50
rsn in_src in 50
xsnp inp trk ip vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xspp inp trk_b ip vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xsnn inn trk in vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xspn inn trk_b in vdd sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
ctopp inp 0 1p
ctopn inn 0 1p

* controls through kit buffers
vrst rst_src 0 pwl(0n {vdd} 50n {vdd} 50.05n 0 67.5n 0 67.55n {vdd} 120n {vdd} 120.05n 0 137.5n 0 137.55n {vdd} 190n {vdd} 190.05n 0 207.5n 0 207.55n {vdd} 260n {vdd} 260.05n 0 277.5n 0 277.55n {vdd} 330n {vdd} 330.05n 0 347.5n 0 347.55n {vdd} 400n {vdd} 400.05n 0 417.5n 0 417.55n {vdd} 470n {vdd} 470.05n 0 487.5n 0 487.55n {vdd} 540n {vdd} 540.05n 0 557.5n 0 557.55n {vdd} 610n {vdd} 610.05n 0 627.5n 0 627.55n {vdd} 680n {vdd} 680.05n 0 697.5n 0 697.55n {vdd} 750n {vdd} 750.05n 0 767.5n 0 767.55n {vdd} 820n {vdd} 820.05n 0 837.5n 0 837.55n {vdd} 890n {vdd} 890.05n 0 907.5n 0 907.55n {vdd})
vgo go_src 0 pwl(0n 0 52.5n 0 52.55n {vdd} 67.5n {vdd} 67.55n 0 122.5n 0 122.55n {vdd} 137.5n {vdd} 137.55n 0 192.5n 0 192.55n {vdd} 207.5n {vdd} 207.55n 0 262.5n 0 262.55n {vdd} 277.5n {vdd} 277.55n 0 332.5n 0 332.55n {vdd} 347.5n {vdd} 347.55n 0 402.5n 0 402.55n {vdd} 417.5n {vdd} 417.55n 0 472.5n 0 472.55n {vdd} 487.5n {vdd} 487.55n 0 542.5n 0 542.55n {vdd} 557.5n {vdd} 557.55n 0 612.5n 0 612.55n {vdd} 627.5n {vdd} 627.55n 0 682.5n 0 682.55n {vdd} 697.5n {vdd} 697.55n 0 752.5n 0 752.55n {vdd} 767.5n {vdd} 767.55n 0 822.5n 0 822.55n {vdd} 837.5n {vdd} 837.55n 0 892.5n 0 892.55n {vdd} 907.5n {vdd} 907.55n 0)
vtrk trk_src 0 pwl(0n {vdd} 49n {vdd} 49.05n 0 67.5n 0 67.55n {vdd} 119n {vdd} 119.05n 0 137.5n 0 137.55n {vdd} 189n {vdd} 189.05n 0 207.5n 0 207.55n {vdd} 259n {vdd} 259.05n 0 277.5n 0 277.55n {vdd} 329n {vdd} 329.05n 0 347.5n 0 347.55n {vdd} 399n {vdd} 399.05n 0 417.5n 0 417.55n {vdd} 469n {vdd} 469.05n 0 487.5n 0 487.55n {vdd} 539n {vdd} 539.05n 0 557.5n 0 557.55n {vdd} 609n {vdd} 609.05n 0 627.5n 0 627.55n {vdd} 679n {vdd} 679.05n 0 697.5n 0 697.55n {vdd} 749n {vdd} 749.05n 0 767.5n 0 767.55n {vdd} 819n {vdd} 819.05n 0 837.5n 0 837.55n {vdd} 889n {vdd} 889.05n 0 907.5n 0 907.55n {vdd})
vdly0 dly0_src 0 pwl(0n 0 352n 0 352.05n 0 632n 0 632.05n {vdd})
vdly1 dly1_src 0 pwl(0n 0 352n 0 352.05n 0 632n 0 632.05n {vdd})
vdly2 dly2_src 0 pwl(0n 0 352n 0 352.05n 0 632n 0 632.05n {vdd})
vdly3 dly3_src 0 pwl(0n 0 352n 0 352.05n {vdd} 632n {vdd} 632.05n {vdd})
xbrst rst rst_src vdd vss sg13g2_buf_2
xbgo amp_go go_src vdd vss sg13g2_buf_2
xbtrk trk trk_src vdd vss sg13g2_buf_2
xitrk trk_b trk vdd vss sg13g2_inv_1
xbdly0 dly0 dly0_src vdd vss sg13g2_buf_2
xbdly1 dly1 dly1_src vdd vss sg13g2_buf_2
xbdly2 dly2 dly2_src vdd vss sg13g2_buf_2
xbdly3 dly3 dly3_src vdd vss sg13g2_buf_2
vss vss 0 0

* amplifier into the fine DAC and fine comparator, both at reset
xdut inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd vss residue_amp
xdac outp outn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vdd vss fine_dac
xcmp outp outn vss cmpp cmpn vdd vss fine_comparator

* frozen copy for .noise: amplifying at code 8 with done held low, outputs kept at DC by 100 Mohm
vnin ninp vcm dc 0 ac 1
xnoise ninp vcm noutp noutn vdd vss vss vss vss vdd vcm vdd vss residue_amp
vfreeze xnoise.done 0 0
rhp noutp vcm 100meg
rhn noutn vcm 100meg
xndac noutp noutn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vdd vss fine_dac
xncmp noutp noutn vss ncmpp ncmpn vdd vss fine_comparator

.option method=gear reltol=1e-4
.control
tran 10p 910n
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
meas tran vi_c0_p50 find vid at=122.4n
meas tran vo_c0_p50 find vod at=137n
meas tran tamp_c0 trig v(xdut.en) val=0.5 rise=1 td=70n targ v(xdut.en) val=0.5 fall=1 td=70n
meas tran cm_c0 find v(outp) at=137n
meas tran cmn_c0 find v(outn) at=137n
meas tran vi_c0_m50 find vid at=192.4n
meas tran vo_c0_m50 find vod at=207n
meas tran vi_c0_p100 find vid at=262.4n
meas tran vo_c0_p100 find vod at=277n
meas tran vi_c0_m100 find vid at=332.4n
meas tran vo_c0_m100 find vod at=347n
meas tran vi_c8_p50 find vid at=402.4n
meas tran vo_c8_p50 find vod at=417n
meas tran tamp_c8 trig v(xdut.en) val=0.5 rise=1 td=350n targ v(xdut.en) val=0.5 fall=1 td=350n
meas tran cm_c8 find v(outp) at=417n
meas tran cmn_c8 find v(outn) at=417n
meas tran vi_c8_m50 find vid at=472.4n
meas tran vo_c8_m50 find vod at=487n
meas tran vi_c8_p100 find vid at=542.4n
meas tran vo_c8_p100 find vod at=557n
meas tran vi_c8_m100 find vid at=612.4n
meas tran vo_c8_m100 find vod at=627n
meas tran vi_c15_p50 find vid at=682.4n
meas tran vo_c15_p50 find vod at=697n
meas tran tamp_c15 trig v(xdut.en) val=0.5 rise=1 td=630n targ v(xdut.en) val=0.5 fall=1 td=630n
meas tran cm_c15 find v(outp) at=697n
meas tran cmn_c15 find v(outn) at=697n
meas tran vi_c15_m50 find vid at=752.4n
meas tran vo_c15_m50 find vod at=767n
meas tran vi_c15_p100 find vid at=822.4n
meas tran vo_c15_p100 find vod at=837n
meas tran vi_c15_m100 find vid at=892.4n
meas tran vo_c15_m100 find vod at=907n
meas tran vcm_dc find v(vcm) at=5n
let g50_c0 = (vo_c0_p50 - vo_c0_m50) / (vi_c0_p50 - vi_c0_m50)
let g100_c0 = (vo_c0_p100 - vo_c0_m100) / (vi_c0_p100 - vi_c0_m100)
let chord_c0 = 100 * (g100_c0 / g50_c0 - 1)
let tamp_ns_c0 = tamp_c0 * 1e9
let cmshift_mv_c0 = 1000 * ((cm_c0 + cmn_c0) / 2 - vcm_dc)
let g50_c8 = (vo_c8_p50 - vo_c8_m50) / (vi_c8_p50 - vi_c8_m50)
let g100_c8 = (vo_c8_p100 - vo_c8_m100) / (vi_c8_p100 - vi_c8_m100)
let chord_c8 = 100 * (g100_c8 / g50_c8 - 1)
let tamp_ns_c8 = tamp_c8 * 1e9
let cmshift_mv_c8 = 1000 * ((cm_c8 + cmn_c8) / 2 - vcm_dc)
let g50_c15 = (vo_c15_p50 - vo_c15_m50) / (vi_c15_p50 - vi_c15_m50)
let g100_c15 = (vo_c15_p100 - vo_c15_m100) / (vi_c15_p100 - vi_c15_m100)
let chord_c15 = 100 * (g100_c15 / g50_c15 - 1)
let tamp_ns_c15 = tamp_c15 * 1e9
let cmshift_mv_c15 = 1000 * ((cm_c15 + cmn_c15) / 2 - vcm_dc)
echo "g50_c0 = $&g50_c0"
echo "g100_c0 = $&g100_c0"
echo "chord_c0 = $&chord_c0"
echo "tamp_ns_c0 = $&tamp_ns_c0"
echo "cmshift_mv_c0 = $&cmshift_mv_c0"
echo "g50_c8 = $&g50_c8"
echo "g100_c8 = $&g100_c8"
echo "chord_c8 = $&chord_c8"
echo "tamp_ns_c8 = $&tamp_ns_c8"
echo "cmshift_mv_c8 = $&cmshift_mv_c8"
echo "g50_c15 = $&g50_c15"
echo "g100_c15 = $&g100_c15"
echo "chord_c15 = $&chord_c15"
echo "tamp_ns_c15 = $&tamp_ns_c15"
echo "cmshift_mv_c15 = $&cmshift_mv_c15"

* integrator noise over a band of 1/(2 t_amp), plus the output reset kT/C referred to the input
let fmax = 0.5 / tamp_c8
let cload = 128 * 3.9e-15 * 1.04
* reset noise taken at 85 C at every corner, which only errs high
let reset_noise_uv = 1e6 * sqrt(2 * 1.380649e-23 * 358.15 / cload) / g50_c8
echo "reset_noise_uv = $&reset_noise_uv"
noise v(noutp,noutn) vnin dec 20 1e5 $&fmax
setplot noise2
let amp_noise_uv = 1e6 * inoise_total
let noise_est_uv = sqrt(amp_noise_uv^2 + tran1.reset_noise_uv^2)
echo "amp_noise_uv = $&amp_noise_uv"
echo "noise_est_uv = $&noise_est_uv"
.endc
.end
