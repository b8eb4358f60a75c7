* GRISA channel: analog top and the routed sequencer
.include build/flow/grisa_sequencer.sp

.subckt grisa vdda vddd vss inp inn vcm vrefp vrefn clk rst_n en test dly0 dly1 dly2 dly3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid

xanalog vdda vddd vss inp inn vcm vrefp vrefn dly0 dly1 dly2 dly3 trk cmpc
+ cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 amp_go rst_amp cmpf
+ fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 ccmp fcmp grisa_analog

xsequencer clk rst_n en test ccmp fcmp trk cmpc cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4
+ amp_go rst_amp cmpf fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vddd vss grisa_sequencer
.ends grisa
