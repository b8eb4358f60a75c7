* GRISA routed sequencer at 200 MHz with constant comparator decisions
.include build/flow/grisa_sequencer.sp

.option method=gear

vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 50p 50p 2.45n 5n)
vrst rst_n 0 pwl(0 0 12n 0 12.05n {vdd})
ven en 0 {vdd}
vtest test 0 0
vccmp ccmp 0 {vdd}
vfcmp fcmp 0 0

xsequencer clk rst_n en test ccmp fcmp trk cmpc cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4
+ amp_go rst_amp cmpf fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dvalid vdd 0 grisa_sequencer

.control
save vdd clk trk cmpc dvalid dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vsupply#branch
tran 100p 220n

* dvalid period and the code it marks
meas tran first_valid when v(dvalid)=0.6 rise=1
meas tran second_valid when v(dvalid)=0.6 rise=2
meas tran first_track when v(trk)=0.6 rise=1
let dvalid_period_cycles = (second_valid - first_valid) / 5n
let valid_after_track_cycles = (first_valid - first_track) / 5n
let code = 0
let weight = 1
let bit = 0
repeat 10
  meas tran level find v(dout$&bit) at=second_valid+1n
  let code = code + weight * (level gt 0.6)
  let weight = weight * 2
  let bit = bit + 1
end
echo "dvalid_period_cycles = $&dvalid_period_cycles"
echo "valid_after_track_cycles = $&valid_after_track_cycles"
echo "code = $&code"

* Supply power over the second conversion
meas tran supply_current avg i(vsupply) from=first_valid to=second_valid
meas tran supply_voltage avg v(vdd) from=first_valid to=second_valid
let power_uw = -supply_current * supply_voltage * 1e6
echo "power_uw = $&power_uw"
.endc
.end
