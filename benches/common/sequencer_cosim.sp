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
+ [trk cmpc cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 amp_go rst_amp cmpf fp0 fp1 fp2 fp3 fp4
+ fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dvalid] sequencer_cosim_out
.ends sequencer_cosim

* A single threshold at vdd/2 keeps x out of Icarus, which would otherwise see every
* clock edge twice.
.model sequencer_cosim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* With 1 ps from clock to output, the clock edge that comes through the pin network
* makes ngspice retake steps that the core has already run past (XSPICE time is behind
* vtime). A delay of 20 ps, still well below the gate-level clock-to-output, avoids that.
.model sequencer_cosim_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/grisa_sequencer_cosim.vvp"] delay=20p)
.model sequencer_cosim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
