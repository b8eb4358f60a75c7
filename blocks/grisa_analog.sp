* GRISA analog top: sampler, both SAR stages and the residue amplifier, with the control buffers
.subckt grisa_analog vdda vddd vss inp inn vcm vrefp vrefn dly0 dly1 dly2 dly3
+ trk cmpc cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 amp_go rst_amp cmpf
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 ccmp fcmp

* control buffers
* Each line from the sequencer is rebuffered next to the block it drives, so the
* gate netlist and the d_cosim bridges see the same load.
xbtrk trk_b trk vddd vss sg13g2_buf_4
xbcmpc cmpc_b cmpc vddd vss sg13g2_buf_4
xbcmpf cmpf_b cmpf vddd vss sg13g2_buf_4
xbamp amp_go_b amp_go vddd vss sg13g2_buf_2
xbrst rst_b rst_amp vddd vss sg13g2_buf_2
xbcp0 cp0_b cp0 vddd vss sg13g2_buf_2
xbcp1 cp1_b cp1 vddd vss sg13g2_buf_2
xbcp2 cp2_b cp2 vddd vss sg13g2_buf_2
xbcp3 cp3_b cp3 vddd vss sg13g2_buf_2
xbcp4 cp4_b cp4 vddd vss sg13g2_buf_2
xbcn0 cn0_b cn0 vddd vss sg13g2_buf_2
xbcn1 cn1_b cn1 vddd vss sg13g2_buf_2
xbcn2 cn2_b cn2 vddd vss sg13g2_buf_2
xbcn3 cn3_b cn3 vddd vss sg13g2_buf_2
xbcn4 cn4_b cn4 vddd vss sg13g2_buf_2
xbfp0 fp0_b fp0 vddd vss sg13g2_buf_2
xbfp1 fp1_b fp1 vddd vss sg13g2_buf_2
xbfp2 fp2_b fp2 vddd vss sg13g2_buf_2
xbfp3 fp3_b fp3 vddd vss sg13g2_buf_2
xbfp4 fp4_b fp4 vddd vss sg13g2_buf_2
xbfp5 fp5_b fp5 vddd vss sg13g2_buf_2
xbfp6 fp6_b fp6 vddd vss sg13g2_buf_2
xbfn0 fn0_b fn0 vddd vss sg13g2_buf_2
xbfn1 fn1_b fn1 vddd vss sg13g2_buf_2
xbfn2 fn2_b fn2 vddd vss sg13g2_buf_2
xbfn3 fn3_b fn3 vddd vss sg13g2_buf_2
xbfn4 fn4_b fn4 vddd vss sg13g2_buf_2
xbfn5 fn5_b fn5 vddd vss sg13g2_buf_2
xbfn6 fn6_b fn6 vddd vss sg13g2_buf_2

* sampling and coarse SAR
xsamp inp topp trk_b vdda vss sampler
xsamn inn topn trk_b vdda vss sampler
xcdac topp topn cp0_b cp1_b cp2_b cp3_b cp4_b cn0_b cn1_b cn2_b cn3_b cn4_b vrefp vrefn vdda vss coarse_dac
xccmp topp topn cmpc_b rst_b cdecp cdecn vdda vss coarse_comparator

* residue amplifier and fine SAR
xamp topp topn ftopp ftopn amp_go_b rst_b dly0 dly1 dly2 dly3 vcm vdda vss residue_amp
xfdac ftopp ftopn fp0_b fp1_b fp2_b fp3_b fp4_b fp5_b fp6_b fn0_b fn1_b fn2_b fn3_b fn4_b fn5_b fn6_b vrefp vrefn vdda vss fine_dac
xfcmp ftopp ftopn cmpf_b rst_b fdecp fdecn vdda vss fine_comparator

* decision outputs
* The unused latch sides get the same buffer so both comparator outputs see one load.
xbccmp ccmp cdecp vddd vss sg13g2_buf_1
xbccmpn ccmp_dummy cdecn vddd vss sg13g2_buf_1
* fcmp drives 15 register inputs on a path that is critical at the slow corner.
xbfcmp fcmp fdecp vddd vss sg13g2_buf_4
xbfcmpn fcmp_dummy fdecn vddd vss sg13g2_buf_4

* wire loads between blocks, estimates
* Top plates run from the sampler and DAC to the comparator and the amplifier, about 150 um each.
cw_topp topp vss 6f
cw_topn topn vss 6f
cw_ftopp ftopp vss 4f
cw_ftopn ftopn vss 4f
cw_trk trk_b vss 8f
cw_cmpc cmpc_b vss 5f
cw_cmpf cmpf_b vss 5f
* rst_b also clears both comparators' latches, about 150 um more
cw_rst rst_b vss 5f
* routing from the sequencer, estimates
cw_seq_trk trk vss 5f
cw_seq_cmpc cmpc vss 5f
cw_seq_cmpf cmpf vss 5f
cw_seq_amp_go amp_go vss 5f
cw_seq_rst_amp rst_amp vss 5f
cw_seq_ccmp ccmp vss 5f
cw_seq_fcmp fcmp vss 5f
cw_seq_cp0 cp0 vss 3f
cw_seq_cp1 cp1 vss 3f
cw_seq_cp2 cp2 vss 3f
cw_seq_cp3 cp3 vss 3f
cw_seq_cp4 cp4 vss 3f
cw_seq_cn0 cn0 vss 3f
cw_seq_cn1 cn1 vss 3f
cw_seq_cn2 cn2 vss 3f
cw_seq_cn3 cn3 vss 3f
cw_seq_cn4 cn4 vss 3f
cw_seq_fp0 fp0 vss 3f
cw_seq_fp1 fp1 vss 3f
cw_seq_fp2 fp2 vss 3f
cw_seq_fp3 fp3 vss 3f
cw_seq_fp4 fp4 vss 3f
cw_seq_fp5 fp5 vss 3f
cw_seq_fp6 fp6 vss 3f
cw_seq_fn0 fn0 vss 3f
cw_seq_fn1 fn1 vss 3f
cw_seq_fn2 fn2 vss 3f
cw_seq_fn3 fn3 vss 3f
cw_seq_fn4 fn4 vss 3f
cw_seq_fn5 fn5 vss 3f
cw_seq_fn6 fn6 vss 3f
.ends grisa_analog
