* GRISA model parameters: the channel's blocks from the sampler to the fine comparator, wired as in the analog top
* trk, amp_go and rst_amp pass the analog top's buffers. The array lines come straight from
* the bench, and both comparators are held in reset.
.subckt model_chain inp inn vcm vrefp vrefn dly0 dly1 dly2 dly3 trk amp_go rst_amp
+ cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6
+ vdda vddd vss
xbtrk trk_b trk vddd vss sg13g2_buf_4
xbamp amp_go_b amp_go vddd vss sg13g2_buf_2
xbrst rst_b rst_amp vddd vss sg13g2_buf_2
xsamp inp topp trk_b vdda vss sampler
xsamn inn topn trk_b vdda vss sampler
xcdac topp topn cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 vrefp vrefn vdda vss coarse_dac
xccmp topp topn vss rst_b cdecp cdecn vdda vss coarse_comparator
xamp topp topn ftopp ftopn amp_go_b rst_b dly0 dly1 dly2 dly3 vcm vdda vss residue_amp
xfdac ftopp ftopn fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 vrefp vrefn vdda vss fine_dac
xfcmp ftopp ftopn vss rst_b fdecp fdecn vdda vss fine_comparator

* wire loads of the analog top
cw_topp topp vss 6f
cw_topn topn vss 6f
cw_ftopp ftopp vss 4f
cw_ftopn ftopn vss 4f
cw_trk trk_b vss 8f
cw_rst rst_b vss 5f
.ends model_chain
