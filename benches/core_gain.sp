GRISA core_gain: residue gain of the residue_amp core alone at delay code 8, +-50 mV from the coarse DAC into the fine DAC and comparator
.include blocks/fine_dac.sp
.include blocks/fine_comparator.sp

.param vcm_level = {vdd/2}
.param ref_half = {0.4*1.114}
.param residue = 0.05
.param tclk = 5n
.param tconv = {20*tclk}
.param tgo1 = {9*tclk}
.param tgo2 = {tgo1 + tconv}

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
* comparator, routing and attenuation-match capacitance outside the core, about 100 fF a side. The bottom plates step the residue in
* through 100 ohm during the coarse decisions, +50 mV in the first conversion and -50 mV in the
* second, and the top plates float from vcm, as after sampling.
vbotp_src botp_s 0 pwl(0 {vcm_level} {6*tclk} {vcm_level} {6*tclk + 50p} {vcm_level + residue/2}
+ {tconv + 6*tclk} {vcm_level + residue/2} {tconv + 6*tclk + 50p} {vcm_level - residue/2})
vbotn_src botn_s 0 pwl(0 {vcm_level} {6*tclk} {vcm_level} {6*tclk + 50p} {vcm_level - residue/2}
+ {tconv + 6*tclk} {vcm_level - residue/2} {tconv + 6*tclk + 50p} {vcm_level + residue/2})
rbotp botp_s botp 100
rbotn botn_s botn 100
xcdacp inp botp cap_cmim w=25.8u l=25.8u
xcdacn inn botn cap_cmim w=25.8u l=25.8u
cparp inp 0 100f
cparn inn 0 100f
.ic v(inp)={vcm_level} v(inn)={vcm_level}

* controls through kit buffers with 50 ps edges, in the channel's timing at code 8: reset in
* cycles 19 and 0 to 3, amp_go from cycle 9 to the end of cycle 18
vgo_src go_s 0 pwl(0 0 {tgo1} 0 {tgo1 + 50p} {vdd} {19*tclk} {vdd} {19*tclk + 50p} 0
+ {tgo2} 0 {tgo2 + 50p} {vdd})
vrst_src rst_s 0 pwl(0 {vdd} {4*tclk} {vdd} {4*tclk + 50p} 0 {19*tclk} 0 {19*tclk + 50p} {vdd}
+ {tconv + 4*tclk} {vdd} {tconv + 4*tclk + 50p} 0)
vcode_hi code_hi 0 {vdd}
xbgo amp_go go_s vdd 0 sg13g2_buf_2
xbrst rst rst_s vdd 0 sg13g2_buf_2
xbd0 dly0 0 vdd 0 sg13g2_buf_1
xbd1 dly1 0 vdd 0 sg13g2_buf_1
xbd2 dly2 0 vdd 0 sg13g2_buf_1
xbd3 dly3 code_hi vdd 0 sg13g2_buf_1

* the core, loaded by the fine DAC with its bit lines low and the fine comparator held in reset
xdut inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd 0 residue_amp
xfdac outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdd 0 fine_dac
xfcmp outp outn 0 rst cmpp cmpn vdd 0 fine_comparator

.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(amp_go) v(xdut.en)
* A 50 ps step limit: without it the extracted core stops on "timestep too small" at the
* edges of amp_go and rst.
tran 20p 160n 0 50p
let vth = v(vdd)[0]/2
let in_diff = v(inp) - v(inn)
let out_diff = v(outp) - v(outn)
meas tran t_go1 when v(amp_go)=vth rise=1
meas tran t_go2 when v(amp_go)=vth rise=2
meas tran t_amp trig v(xdut.en) val=$&vth rise=1 targ v(xdut.en) val=$&vth fall=1
let t_in1 = t_go1 - 0.2e-9
let t_in2 = t_go2 - 0.2e-9
let t_out1 = t_go1 + 12.5e-9
let t_out2 = t_go2 + 12.5e-9
meas tran vin_up find in_diff at=$&t_in1
meas tran vin_down find in_diff at=$&t_in2
meas tran vout_up find out_diff at=$&t_out1
meas tran vout_down find out_diff at=$&t_out2
let gain = (vout_up - vout_down)/(vin_up - vin_down)
echo "vin_up = $&vin_up"
echo "vin_down = $&vin_down"
echo "vout_up = $&vout_up"
echo "vout_down = $&vout_down"
echo "gain = $&gain"
.endc
.end
