* residue_amp_gain_tb: residue gain over +-50 mV and t_amp at one delay code

.include blocks/residue_amp.sp
.include blocks/sampler.sp
.include blocks/fine_dac.sp
.include blocks/fine_comparator.sp

.param code=8

vsup vdd 0 {vdd}
vss vss 0 0
vcm vcm_src 0 {vdd/2}
rcm vcm_src vcm 2
ccm vcm 0 1n
vrp vrefp_src 0 {vdd/2+0.4*1.02}
rrp vrefp_src vrefp 2
crp vrefp 0 1n
vrn vrefn_src 0 {vdd/2-0.4*1.02}
rrn vrefn_src vrefn 2
crn vrefn 0 1n

* input
* One conversion every 100 ns from 10 ns: conversion 0 settles the bench, then +50 mV and -50 mV.
* The sampler tracks residue plus a coarse part of 0.4 V, which the plates' bottom terminals take
* back in cycle 4 (see residue_amp_tb).
vin in_src 0 pwl(0 0 108n 0 108.05n -0.35 208n -0.35 208.05n 0.35)
vbot bot_src 0 pwl(0 0 130n 0 130.05n 0.4 205n 0.4 205.05n 0 230n 0 230.05n -0.4 305n -0.4 305.05n 0)
ep ip_src vcm_src in_src 0 0.5
en in_src_n vcm_src in_src 0 -0.5
rsp ip_src ip 50
rsn in_src_n in 50
ebp botp vcm_src bot_src 0 {0.5*1.064}
ebn botn vcm_src bot_src 0 {-0.5*1.064}
rbp botp botp_r 10
rbn botn botn_r 10

* coarse-DAC-sized plates
* 1 pF of MIM a side, and 43 fF for the sampler, comparator and wiring on the coarse top plates
xcp inp botp_r cap_cmim w=25.8u l=25.8u
xcn inn botn_r cap_cmim w=25.8u l=25.8u
cpp inp 0 43f
cpn inn 0 43f
xsamp_p ip inp trk vdd vss sampler
xsamp_n in inn trk vdd vss sampler

* sequencer lines
* rst high while stopped and in cycle 19, amp_go in cycles 9 to 18, trk in cycles 0 to 2, and
* one fine DAC bit set from cycle 12 to the end of cycle 18 so that cycle 19 also returns the
* fine DAC's bottom plates
vrst rst_src 0 pulse({vdd} 0 10n 50p 50p 95n 100n)
vgo go_src 0 pulse(0 {vdd} 55n 50p 50p 50n 100n)
vtrk trk_src 0 pulse(0 {vdd} 10n 50p 50p 15n 100n)
vfine fine_src 0 pulse(0 {vdd} 70n 50p 50p 35n 100n)
xbrst rst rst_src vdd vss sg13g2_buf_2
xbgo amp_go go_src vdd vss sg13g2_buf_2
xbtrk trk trk_src vdd vss sg13g2_buf_2
xbfine fp0 fine_src vdd vss sg13g2_buf_2
vd0 d0_src 0 {vdd*(code-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*floor(code/8)}
xbd0 dly0 d0_src vdd vss sg13g2_buf_1
xbd1 dly1 d1_src vdd vss sg13g2_buf_1
xbd2 dly2 d2_src vdd vss sg13g2_buf_1
xbd3 dly3 d3_src vdd vss sg13g2_buf_1

* amplifier into the fine DAC and the fine comparator held in reset
xdut inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd vss residue_amp
xdac outp outn fp0 vss vss vss vss vss vss vss vss vss vss vss vss vss vrefp vrefn vdd vss fine_dac
xcmp outp outn vss rst cmpp cmpn vdd vss fine_comparator

* The run starts from uic because the operating point of this deck does not converge at ss.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save vdd inp inn outp outn xdut.done amp_go
tran 0.1n 310n uic
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let half = v(vdd)[0] / 2
meas tran vi1 find vid at=154.9n
meas tran vo1 find vod at=167.4n
meas tran vi2 find vid at=254.9n
meas tran vo2 find vod at=267.4n
let gain50 = (vo1 - vo2) / (vi1 - vi2)
echo "gain50 = $&gain50"
meas tran t_go trig v(amp_go) val=$&half rise=1 td=150n targ v(xdut.done) val=$&half rise=1 td=150n
let tamp_ns = t_go * 1e9
echo "tamp_ns = $&tamp_ns"
.endc
.end
