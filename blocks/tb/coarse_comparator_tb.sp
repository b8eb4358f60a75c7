* coarse_comparator_tb: decision time at 1 mV and input offset from a slow ramp

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* 200 MHz clock, high phase first from 2.5 ns, 50 ps edges through a kit buffer
vclock clkin 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclkbuf clk clkin vdd vss sg13g2_buf_2

* differential input around vdd/2: -10 mV, then +1, -1, +1, -1 mV, then a ramp of 0.5 mV a cycle
vinp srcp 0 pwl(0 {vdd/2-0.005} 6n {vdd/2-0.005} 6.05n {vdd/2+0.0005} 11n {vdd/2+0.0005}
+ 11.05n {vdd/2-0.0005} 16n {vdd/2-0.0005} 16.05n {vdd/2+0.0005} 21n {vdd/2+0.0005}
+ 21.05n {vdd/2-0.0005} 26n {vdd/2-0.0005} 26.05n {vdd/2-0.010075} 430n {vdd/2+0.010125})
vinn srcn 0 pwl(0 {vdd/2+0.005} 6n {vdd/2+0.005} 6.05n {vdd/2-0.0005} 11n {vdd/2-0.0005}
+ 11.05n {vdd/2+0.0005} 16n {vdd/2+0.0005} 16.05n {vdd/2-0.0005} 21n {vdd/2-0.0005}
+ 21.05n {vdd/2+0.0005} 26n {vdd/2+0.0005} 26.05n {vdd/2+0.010075} 430n {vdd/2-0.010125})

* top plates: 50 ohm source and 1 pF of array on each input
rsrcp srcp inp 50
rsrcn srcn inn 50
xtopp inp 0 cap_cmim w=25.77u l=25.77u
xtopn inn 0 cap_cmim w=25.77u l=25.77u

xdut inp inn clk vss outp outn vdd vss coarse_comparator

* next stage
xloadp bufp outp vdd vss sg13g2_buf_2
xloadn bufn outn vdd vss sg13g2_buf_2

.control
tran 5p 430n
let half = v(vdd)[0] / 2

* decision time from the clock edge at the buffer input, 1 mV each way
* A sample whose offset exceeds 1 mV misses some of these edges, so they start at -1 and a
* negative decision time means a missed edge.
let t_pos1 = -1
let t_neg1 = -1
let t_pos2 = -1
let t_neg2 = -1
meas tran t_pos1 trig v(clkin) val=$&half td=7n rise=1 targ v(outp) val=$&half td=7n rise=1
meas tran t_neg1 trig v(clkin) val=$&half td=12n rise=1 targ v(outn) val=$&half td=12n rise=1
meas tran t_pos2 trig v(clkin) val=$&half td=17n rise=1 targ v(outp) val=$&half td=17n rise=1
meas tran t_neg2 trig v(clkin) val=$&half td=22n rise=1 targ v(outn) val=$&half td=22n rise=1
let decide_pos_ns = max(t_pos1, t_pos2) * 1e9
let decide_neg_ns = max(t_neg1, t_neg2) * 1e9
if min(t_pos1, t_pos2) lt 0
  let decide_pos_ns = -1
end
if min(t_neg1, t_neg2) lt 0
  let decide_neg_ns = -1
end
echo "decide_pos_ns = $&decide_pos_ns"
echo "decide_neg_ns = $&decide_neg_ns"

* polarity just before each following edge, 1 when right
meas tran level_pos1 find v(outp) at=12.4n
meas tran level_neg1 find v(outn) at=17.4n
meas tran level_pos2 find v(outp) at=22.4n
meas tran level_neg2 find v(outn) at=27.4n
let right = (level_pos1 gt half) + (level_neg1 gt half) + (level_pos2 gt half) + (level_neg2 gt half)
echo "right_decisions = $&right"

* offset: the ramp value at the first edge that flips outp, less half a step
meas tran t_trip when v(outp)=$&half rise=1 td=28n
let edge = 2.5e-9 + 5e-9 * floor((t_trip - 2.5e-9) / 5e-9)
let offset_mv = (-10.075e-3 + 0.05e-3 * (edge - 26.05e-9) / 1e-9) * 2e3 - 0.25
echo "offset_mv = $&offset_mv"
.endc
.end
