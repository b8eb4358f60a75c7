GRISA core_gain: residue gain of the residue_amp core alone at delay code 8, +-50 mV from the coarse DAC into the fine DAC and comparator
.include blocks/fine_dac.sp
.include blocks/fine_comparator.sp

.param vcm_level = {vdd/2}
.param ref_half = {0.4*1.107}
.param residue = 0.05
.param code = 8
.param tclk = 5n
.param tconv = {20*tclk}
.param thold = {4*tclk}
.param tstep = {thold + 6*tclk}

* supplies and references, 2 ohm with 1 nF at the pins
vvdd vdd 0 {vdd}
vcm_src vcm_s 0 {vcm_level}
rcm vcm_s vcm 2
ccm vcm 0 1n
vrefp_src vrefp_s 0 {vcm_level + ref_half}
rrefp vrefp_s vrefp 2
crefp vrefp 0 1n
vrefn_src vrefn_s 0 {vcm_level - ref_half}
rrefn vrefn_s vrefn 2
crefn vrefn 0 1n

* coarse DAC seen from its top plates: 1 pF a side from the bottom plates, plus the sampler,
* comparator, routing and attenuation-match capacitance outside the core, about 100 fF a side.
* The bottom plates step the residue in through 100 ohm during the coarse decisions, +50 mV and
* -50 mV in turn over four conversions, and the top plates float from vcm, as after sampling.
vbotp_src botp_s 0 pwl(0 {vcm_level} {tstep} {vcm_level} {tstep + 50p} {vcm_level + residue/2}
+ {tstep + tconv} {vcm_level + residue/2} {tstep + tconv + 50p} {vcm_level - residue/2}
+ {tstep + 2*tconv} {vcm_level - residue/2} {tstep + 2*tconv + 50p} {vcm_level + residue/2}
+ {tstep + 3*tconv} {vcm_level + residue/2} {tstep + 3*tconv + 50p} {vcm_level - residue/2})
vbotn_src botn_s 0 pwl(0 {vcm_level} {tstep} {vcm_level} {tstep + 50p} {vcm_level - residue/2}
+ {tstep + tconv} {vcm_level - residue/2} {tstep + tconv + 50p} {vcm_level + residue/2}
+ {tstep + 2*tconv} {vcm_level + residue/2} {tstep + 2*tconv + 50p} {vcm_level - residue/2}
+ {tstep + 3*tconv} {vcm_level - residue/2} {tstep + 3*tconv + 50p} {vcm_level + residue/2})
rbotp botp_s botp 100
rbotn botn_s botn 100
xcdacp inp botp cap_cmim w=25.8u l=25.8u
xcdacn inn botn cap_cmim w=25.8u l=25.8u
cparp inp 0 100f
cparn inn 0 100f
.ic v(inp)={vcm_level} v(inn)={vcm_level}

* controls through kit buffers with 50 ps edges, in the sequencer's timing: rst held high for
* four cycles before the first conversion, then high in cycle 19 only; amp_go in cycles 9 to 18
vgo_src go_s 0 pulse(0 {vdd} {thold + 9*tclk} 50p 50p {10*tclk - 50p} {tconv})
vrst_src rst_s 0 pulse({vdd} 0 {thold} 50p 50p {19*tclk - 50p} {tconv})
vd0 d0_s 0 {vdd*(code - 2*floor(code/2))}
vd1 d1_s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2_s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3_s 0 {vdd*floor(code/8)}
xbgo amp_go go_s vdd 0 sg13g2_buf_2
xbrst rst rst_s vdd 0 sg13g2_buf_2
xbd0 dly0 d0_s vdd 0 sg13g2_buf_1
xbd1 dly1 d1_s vdd 0 sg13g2_buf_1
xbd2 dly2 d2_s vdd 0 sg13g2_buf_1
xbd3 dly3 d3_s vdd 0 sg13g2_buf_1

* the core, loaded by the fine DAC with its bit lines low and the fine comparator held in reset
xdut inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd 0 residue_amp
xfdac outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdd 0 fine_dac
xfcmp outp outn 0 rst cmpp cmpn vdd 0 fine_comparator

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(amp_go) v(xdut.en)
* A 50 ps step limit: without it the extracted core stops on "timestep too small" at the
* edges of amp_go and rst.
tran 20p 390n 0 50p
let vth = v(vdd)[0]/2
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)

* each conversion's input before amp_go, its output at the end of the 12.5 ns window
foreach k 1 2 3 4
  meas tran t_go$k when v(amp_go)=vth rise=$k
  meas tran t_amp$k trig v(xdut.en) val=$&vth rise=$k targ v(xdut.en) val=$&vth fall=$k
  let t_in = t_go$k - 0.2e-9
  let t_out = t_go$k + 12.5e-9
  meas tran vin$k find in_diff at=$&t_in
  meas tran vout$k find out_diff at=$&t_out
end

* the first up/down pair after reset, and the second pair, which is the row's figure
let gain_first = (vout1 - vout2)/(vin1 - vin2)
let gain = (vout3 - vout4)/(vin3 - vin4)
let t_amp_first = t_amp1
let t_amp = t_amp3
let gain_first_pct = 100*(gain_first/gain - 1)
let t_amp_first_pct = 100*(t_amp_first/t_amp - 1)
echo "gain_first = $&gain_first"
echo "gain = $&gain"
echo "t_amp_first = $&t_amp_first"
echo "t_amp = $&t_amp"
echo "gain_first_pct = $&gain_first_pct"
echo "t_amp_first_pct = $&t_amp_first_pct"
.endc
.end
