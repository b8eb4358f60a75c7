* coarse_dac_tb: single-weight steps, settling and top-plate common mode through a conversion

.option method=gear reltol=1e-4
.param alpha=0.026

vdd vdd 0 {vdd}
vss vss 0 0

* references through 2 ohm with 1 nF of decoupling, scaled by the parasitic estimate
vrefpsrc refpsrc 0 {vdd/2+0.4*(1+alpha)}
rrefp refpsrc vrefp 2
cdecp vrefp 0 1n
vrefnsrc refnsrc 0 {vdd/2-0.4*(1+alpha)}
rrefn refnsrc vrefn 2
cdecn vrefn 0 1n

* input: zero for the step tests, then +230 mV differential for the conversion
vinp srcp 0 pwl(0 {vdd/2} 125n {vdd/2} 125.05n {vdd/2+0.115})
vinn srcn 0 pwl(0 {vdd/2} 125n {vdd/2} 125.05n {vdd/2-0.115})
rsrcp srcp vinp 50
rsrcn srcn vinn 50

* track from the start to 20 ns and again from 125 ns
vtrack trkin 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 125n 0 125.05n {vdd} 145n {vdd} 145.05n 0)
xtrkbuf trk trkin vdd vss sg13g2_buf_2

* controls through kit buffers
vcp0 cp0in 0 pwl(0 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 150n 0 150.05n {vdd} 180n {vdd} 180.05n 0)
xcp0buf cp0 cp0in vdd vss sg13g2_buf_2
vcp1 cp1in 0 pwl(0 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0)
xcp1buf cp1 cp1in vdd vss sg13g2_buf_2
vcp2 cp2in 0 pwl(0 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 160n 0 160.05n {vdd} 180n {vdd} 180.05n 0)
xcp2buf cp2 cp2in vdd vss sg13g2_buf_2
vcp3 cp3in 0 pwl(0 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0)
xcp3buf cp3 cp3in vdd vss sg13g2_buf_2
vcp4 cp4in 0 pwl(0 0 105n 0 105.05n {vdd} 110n {vdd} 110.05n 0)
xcp4buf cp4 cp4in vdd vss sg13g2_buf_2
vcn0 cn0in 0 pwl(0 0 35n 0 35.05n {vdd} 40n {vdd} 40.05n 0)
xcn0buf cn0 cn0in vdd vss sg13g2_buf_2
vcn1 cn1in 0 pwl(0 0 55n 0 55.05n {vdd} 60n {vdd} 60.05n 0 155n 0 155.05n {vdd} 180n {vdd} 180.05n 0)
xcn1buf cn1 cn1in vdd vss sg13g2_buf_2
vcn2 cn2in 0 pwl(0 0 75n 0 75.05n {vdd} 80n {vdd} 80.05n 0)
xcn2buf cn2 cn2in vdd vss sg13g2_buf_2
vcn3 cn3in 0 pwl(0 0 95n 0 95.05n {vdd} 100n {vdd} 100.05n 0 165n 0 165.05n {vdd} 180n {vdd} 180.05n 0)
xcn3buf cn3 cn3in vdd vss sg13g2_buf_2
vcn4 cn4in 0 pwl(0 0 115n 0 115.05n {vdd} 120n {vdd} 120.05n 0 170n 0 170.05n {vdd} 180n {vdd} 180.05n 0)
xcn4buf cn4 cn4in vdd vss sg13g2_buf_2

xsamplerp vinp topp trk vdd vss sampler
xsamplern vinn topn trk vdd vss sampler
xdut topp topn cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 vrefp vrefn vdd vss coarse_dac

* comparator held in reset, its outputs on the next stage
vclock clkin 0 0
xclkbuf clk clkin vdd vss sg13g2_buf_2
xcomparator topp topn clk vss outp outn vdd vss coarse_comparator
xloadp bufp outp vdd vss sg13g2_buf_2
xloadn bufn outn vdd vss sg13g2_buf_2

* residue amplifier input gates, first estimate
cgatep topp 0 10f
cgaten topn 0 10f

.control
tran 5p 185n
let vd = v(topp) - v(topn)
let cm = (v(topp) + v(topn)) / 2 - v(vdd) / 2
let vref = v(vrefp) - v(vrefn)
meas tran vref_pins find vref at=20n

* single-weight steps, ideal 50 mV a unit with the reference scaled by 1 + alpha
let total = 0
let worst_settle = 0
meas tran before_cp0 find vd at=24.9n
meas tran after_cp0 find vd at=29.9n
let step_cp0_mv = (after_cp0 - before_cp0) * 1e3
let error_cp0_mv = abs(step_cp0_mv) - 400
echo "step_cp0_mv = $&step_cp0_mv"
echo "step_error_cp0_mv = $&error_cp0_mv"
let deviation = abs(vd - after_cp0) - 1e-6 * abs(step_cp0_mv)
meas tran settled_cp0 when deviation=0 cross=last from=25n to=29.9n
let settle_cp0_ns = settled_cp0 * 1e9 - 25.025
echo "settle_cp0_ns = $&settle_cp0_ns"
let worst_settle = max(worst_settle, settle_cp0_ns)
meas tran before_cn0 find vd at=34.9n
meas tran after_cn0 find vd at=39.9n
let step_cn0_mv = (after_cn0 - before_cn0) * 1e3
let error_cn0_mv = abs(step_cn0_mv) - 400
echo "step_cn0_mv = $&step_cn0_mv"
echo "step_error_cn0_mv = $&error_cn0_mv"
let deviation = abs(vd - after_cn0) - 1e-6 * abs(step_cn0_mv)
meas tran settled_cn0 when deviation=0 cross=last from=35n to=39.9n
let settle_cn0_ns = settled_cn0 * 1e9 - 35.025
echo "settle_cn0_ns = $&settle_cn0_ns"
let worst_settle = max(worst_settle, settle_cn0_ns)
let total = total + abs(step_cp0_mv)
meas tran before_cp1 find vd at=44.9n
meas tran after_cp1 find vd at=49.9n
let step_cp1_mv = (after_cp1 - before_cp1) * 1e3
let error_cp1_mv = abs(step_cp1_mv) - 200
echo "step_cp1_mv = $&step_cp1_mv"
echo "step_error_cp1_mv = $&error_cp1_mv"
let deviation = abs(vd - after_cp1) - 1e-6 * abs(step_cp1_mv)
meas tran settled_cp1 when deviation=0 cross=last from=45n to=49.9n
let settle_cp1_ns = settled_cp1 * 1e9 - 45.025
echo "settle_cp1_ns = $&settle_cp1_ns"
let worst_settle = max(worst_settle, settle_cp1_ns)
meas tran before_cn1 find vd at=54.9n
meas tran after_cn1 find vd at=59.9n
let step_cn1_mv = (after_cn1 - before_cn1) * 1e3
let error_cn1_mv = abs(step_cn1_mv) - 200
echo "step_cn1_mv = $&step_cn1_mv"
echo "step_error_cn1_mv = $&error_cn1_mv"
let deviation = abs(vd - after_cn1) - 1e-6 * abs(step_cn1_mv)
meas tran settled_cn1 when deviation=0 cross=last from=55n to=59.9n
let settle_cn1_ns = settled_cn1 * 1e9 - 55.025
echo "settle_cn1_ns = $&settle_cn1_ns"
let worst_settle = max(worst_settle, settle_cn1_ns)
let total = total + abs(step_cp1_mv)
meas tran before_cp2 find vd at=64.9n
meas tran after_cp2 find vd at=69.9n
let step_cp2_mv = (after_cp2 - before_cp2) * 1e3
let error_cp2_mv = abs(step_cp2_mv) - 100
echo "step_cp2_mv = $&step_cp2_mv"
echo "step_error_cp2_mv = $&error_cp2_mv"
let deviation = abs(vd - after_cp2) - 1e-6 * abs(step_cp2_mv)
meas tran settled_cp2 when deviation=0 cross=last from=65n to=69.9n
let settle_cp2_ns = settled_cp2 * 1e9 - 65.025
echo "settle_cp2_ns = $&settle_cp2_ns"
let worst_settle = max(worst_settle, settle_cp2_ns)
meas tran before_cn2 find vd at=74.9n
meas tran after_cn2 find vd at=79.9n
let step_cn2_mv = (after_cn2 - before_cn2) * 1e3
let error_cn2_mv = abs(step_cn2_mv) - 100
echo "step_cn2_mv = $&step_cn2_mv"
echo "step_error_cn2_mv = $&error_cn2_mv"
let deviation = abs(vd - after_cn2) - 1e-6 * abs(step_cn2_mv)
meas tran settled_cn2 when deviation=0 cross=last from=75n to=79.9n
let settle_cn2_ns = settled_cn2 * 1e9 - 75.025
echo "settle_cn2_ns = $&settle_cn2_ns"
let worst_settle = max(worst_settle, settle_cn2_ns)
let total = total + abs(step_cp2_mv)
meas tran before_cp3 find vd at=84.9n
meas tran after_cp3 find vd at=89.9n
let step_cp3_mv = (after_cp3 - before_cp3) * 1e3
let error_cp3_mv = abs(step_cp3_mv) - 50
echo "step_cp3_mv = $&step_cp3_mv"
echo "step_error_cp3_mv = $&error_cp3_mv"
let deviation = abs(vd - after_cp3) - 1e-6 * abs(step_cp3_mv)
meas tran settled_cp3 when deviation=0 cross=last from=85n to=89.9n
let settle_cp3_ns = settled_cp3 * 1e9 - 85.025
echo "settle_cp3_ns = $&settle_cp3_ns"
let worst_settle = max(worst_settle, settle_cp3_ns)
meas tran before_cn3 find vd at=94.9n
meas tran after_cn3 find vd at=99.9n
let step_cn3_mv = (after_cn3 - before_cn3) * 1e3
let error_cn3_mv = abs(step_cn3_mv) - 50
echo "step_cn3_mv = $&step_cn3_mv"
echo "step_error_cn3_mv = $&error_cn3_mv"
let deviation = abs(vd - after_cn3) - 1e-6 * abs(step_cn3_mv)
meas tran settled_cn3 when deviation=0 cross=last from=95n to=99.9n
let settle_cn3_ns = settled_cn3 * 1e9 - 95.025
echo "settle_cn3_ns = $&settle_cn3_ns"
let worst_settle = max(worst_settle, settle_cn3_ns)
let total = total + abs(step_cp3_mv)
meas tran before_cp4 find vd at=104.9n
meas tran after_cp4 find vd at=109.9n
let step_cp4_mv = (after_cp4 - before_cp4) * 1e3
let error_cp4_mv = abs(step_cp4_mv) - 50
echo "step_cp4_mv = $&step_cp4_mv"
echo "step_error_cp4_mv = $&error_cp4_mv"
let deviation = abs(vd - after_cp4) - 1e-6 * abs(step_cp4_mv)
meas tran settled_cp4 when deviation=0 cross=last from=105n to=109.9n
let settle_cp4_ns = settled_cp4 * 1e9 - 105.025
echo "settle_cp4_ns = $&settle_cp4_ns"
let worst_settle = max(worst_settle, settle_cp4_ns)
meas tran before_cn4 find vd at=114.9n
meas tran after_cn4 find vd at=119.9n
let step_cn4_mv = (after_cn4 - before_cn4) * 1e3
let error_cn4_mv = abs(step_cn4_mv) - 50
echo "step_cn4_mv = $&step_cn4_mv"
echo "step_error_cn4_mv = $&error_cn4_mv"
let deviation = abs(vd - after_cn4) - 1e-6 * abs(step_cn4_mv)
meas tran settled_cn4 when deviation=0 cross=last from=115n to=119.9n
let settle_cn4_ns = settled_cn4 * 1e9 - 115.025
echo "settle_cn4_ns = $&settle_cn4_ns"
let worst_settle = max(worst_settle, settle_cn4_ns)
let total = total + abs(step_cp4_mv)
echo "settle_worst_ns = $&worst_settle"

* top-plate parasitic fraction from the sum of the cp steps, 16 units
let alpha_measured = 1e3 * vref_pins / total - 1
let fraction_pct = alpha_measured * 100
echo "parasitic_pct = $&fraction_pct"

* conversion of +230 mV, coarse sum 10
meas tran sampled find vd at=149.9n
meas tran residue find vd at=179.9n
let dac_error_mv = (sampled - residue - 0.2) * 1e3
let residue_mv = residue * 1e3
echo "residue_mv = $&residue_mv"
echo "dac_value_error_mv = $&dac_error_mv"
meas tran cm_sampled find cm at=149.9n
meas tran cm_end find cm at=179.9n
meas tran cm_high max cm from=146n to=180n
meas tran cm_low min cm from=146n to=180n
let cm_sampled_mv = cm_sampled * 1e3
let cm_end_mv = cm_end * 1e3
let cm_worst_mv = max(abs(cm_high), abs(cm_low)) * 1e3
echo "cm_sampled_mv = $&cm_sampled_mv"
echo "cm_settled_end_mv = $&cm_end_mv"
echo "cm_worst_mv = $&cm_worst_mv"

* common mode while the comparator evaluates, the high phase after each switching edge
let cm_eval = 0
meas tran eval_high max cm from=152.5n to=155n
meas tran eval_low min cm from=152.5n to=155n
let cm_eval = max(cm_eval, max(abs(eval_high), abs(eval_low)))
meas tran eval_high max cm from=157.5n to=160n
meas tran eval_low min cm from=157.5n to=160n
let cm_eval = max(cm_eval, max(abs(eval_high), abs(eval_low)))
meas tran eval_high max cm from=162.5n to=165n
meas tran eval_low min cm from=162.5n to=165n
let cm_eval = max(cm_eval, max(abs(eval_high), abs(eval_low)))
meas tran eval_high max cm from=167.5n to=170n
meas tran eval_low min cm from=167.5n to=170n
let cm_eval = max(cm_eval, max(abs(eval_high), abs(eval_low)))
meas tran eval_high max cm from=172.5n to=175n
meas tran eval_low min cm from=172.5n to=175n
let cm_eval = max(cm_eval, max(abs(eval_high), abs(eval_low)))
let cm_eval_mv = cm_eval * 1e3
echo "cm_eval_worst_mv = $&cm_eval_mv"
.endc
.end
