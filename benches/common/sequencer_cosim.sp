* GRISA sequencer: kit clock gate with the core in d_cosim
.subckt sequencer_cosim clk rst_n en test ccmp fcmp trk cmpc cp0 cp1 cp2 cp3 cp4 cn0 cn1
+ cn2 cn3 cn4 amp_go rst_amp cmpf fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vdd vss

* Clock gate as transistors
xclock_gate clk_n clk en vdd vss sg13g2_nand2_1

* Inputs
abridge_in [clk_n rst_n en test ccmp fcmp]
+ [d_clk_n d_rst_n d_en d_test d_ccmp d_fcmp] sequencer_cosim_in

* Core
acore [d_clk_n d_rst_n d_en d_test d_ccmp d_fcmp]
+ [d_trk d_cmpc d_cp0 d_cp1 d_cp2 d_cp3 d_cp4 d_cn0 d_cn1 d_cn2 d_cn3 d_cn4 d_amp_go
+ d_rst_amp d_cmpf d_fp0 d_fp1 d_fp2 d_fp3 d_fp4 d_fp5 d_fp6 d_fn0 d_fn1 d_fn2 d_fn3 d_fn4
+ d_fn5 d_fn6 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8
+ d_dout9 d_dvalid] sequencer_cosim_core

* Outputs
abridge_out [d_trk d_cmpc d_cp0 d_cp1 d_cp2 d_cp3 d_cp4 d_cn0 d_cn1 d_cn2 d_cn3 d_cn4 d_amp_go
+ d_rst_amp d_cmpf d_fp0 d_fp1 d_fp2 d_fp3 d_fp4 d_fp5 d_fp6 d_fn0 d_fn1 d_fn2 d_fn3 d_fn4
+ d_fn5 d_fn6 d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8
+ d_dout9 d_dvalid]
+ [trk_bridge cmpc_bridge cp0_bridge cp1_bridge cp2_bridge cp3_bridge cp4_bridge cn0_bridge
+ cn1_bridge cn2_bridge cn3_bridge cn4_bridge amp_go_bridge rst_amp_bridge cmpf_bridge
+ fp0_bridge fp1_bridge fp2_bridge fp3_bridge fp4_bridge fp5_bridge fp6_bridge fn0_bridge
+ fn1_bridge fn2_bridge fn3_bridge fn4_bridge fn5_bridge fn6_bridge dout0_bridge
+ dout1_bridge dout2_bridge dout3_bridge dout4_bridge dout5_bridge dout6_bridge
+ dout7_bridge dout8_bridge dout9_bridge dvalid_bridge] sequencer_cosim_out

* series resistors
* An ideal bridge output on a purely capacitive net rings under trapezoidal integration,
* its current changing sign at every step long after the edge, which stopped channel runs
* with "Timestep too small". 1 kohm damps that and adds about 10 ps to an edge into the
* 8 to 15 fF of a buffer input and its wire (a kit X1 output is about 3 kohm).
rtrk trk_bridge trk 1k
rcmpc cmpc_bridge cmpc 1k
rcp0 cp0_bridge cp0 1k
rcp1 cp1_bridge cp1 1k
rcp2 cp2_bridge cp2 1k
rcp3 cp3_bridge cp3 1k
rcp4 cp4_bridge cp4 1k
rcn0 cn0_bridge cn0 1k
rcn1 cn1_bridge cn1 1k
rcn2 cn2_bridge cn2 1k
rcn3 cn3_bridge cn3 1k
rcn4 cn4_bridge cn4 1k
ramp_go amp_go_bridge amp_go 1k
rrst_amp rst_amp_bridge rst_amp 1k
rcmpf cmpf_bridge cmpf 1k
rfp0 fp0_bridge fp0 1k
rfp1 fp1_bridge fp1 1k
rfp2 fp2_bridge fp2 1k
rfp3 fp3_bridge fp3 1k
rfp4 fp4_bridge fp4 1k
rfp5 fp5_bridge fp5 1k
rfp6 fp6_bridge fp6 1k
rfn0 fn0_bridge fn0 1k
rfn1 fn1_bridge fn1 1k
rfn2 fn2_bridge fn2 1k
rfn3 fn3_bridge fn3 1k
rfn4 fn4_bridge fn4 1k
rfn5 fn5_bridge fn5 1k
rfn6 fn6_bridge fn6 1k
rdout0 dout0_bridge dout0 1k
rdout1 dout1_bridge dout1 1k
rdout2 dout2_bridge dout2 1k
rdout3 dout3_bridge dout3 1k
rdout4 dout4_bridge dout4 1k
rdout5 dout5_bridge dout5 1k
rdout6 dout6_bridge dout6 1k
rdout7 dout7_bridge dout7 1k
rdout8 dout8_bridge dout8 1k
rdout9 dout9_bridge dout9 1k
rdvalid dvalid_bridge dvalid 1k
.ends sequencer_cosim

* A single threshold at vdd/2 keeps x out of Icarus, which would otherwise see every
* clock edge twice.
.model sequencer_cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* With 1 ps from clock to output, the clock edge that comes through the pin network
* makes ngspice retake steps that the core has already run past (XSPICE time is behind
* vtime). A delay of 20 ps, still well below the gate-level clock-to-output, avoids that.
.model sequencer_cosim_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/grisa_sequencer_cosim.vvp"] delay=20p)
.model sequencer_cosim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
