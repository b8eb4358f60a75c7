* residue_amp_tb: chord gains, memory, drain-switch drop, stop order and drain common mode of the residue amplifier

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
* One conversion every 100 ns from 10 ns. The sampler tracks residue plus a coarse part, and the
* plates' bottom terminals take the coarse part back in cycle 4 and return in cycle 19, as the
* coarse DAC does. The factor 1.064 undoes the plates' attenuation, so each residue lands within
* 3 mV of its target; the bench reads the real one before amp_go.
* Conversion 0 settles the bench. Residues: 1 +25 mV, 2 -25, 3 +75, 4 -75, 5 +50, 6 -50,
* 7 +100, 8 +10, 9 -100, 10 +10, with equal coarse parts in 7 and 9 and in 8 and 10.
vin in_src 0 pwl(0 0 108n 0 108.05n 0.325 208n 0.325 208.05n -0.325 308n -0.325 308.05n 0.575
+ 408n 0.575 408.05n -0.575 508n -0.575 508.05n -0.35 608n -0.35 608.05n 0.35
+ 708n 0.35 708.05n 0.4 808n 0.4 808.05n -0.19 908n -0.19 908.05n 0.2 1008n 0.2 1008.05n -0.19)
vbot bot_src 0 pwl(0 0 130n 0 130.05n -0.3 205n -0.3 205.05n 0 230n 0 230.05n 0.3 305n 0.3 305.05n 0
+ 330n 0 330.05n -0.5 405n -0.5 405.05n 0 430n 0 430.05n 0.5 505n 0.5 505.05n 0
+ 530n 0 530.05n 0.4 605n 0.4 605.05n 0 630n 0 630.05n -0.4 705n -0.4 705.05n 0
+ 730n 0 730.05n -0.3 805n -0.3 805.05n 0 830n 0 830.05n 0.2 905n 0.2 905.05n 0
+ 930n 0 930.05n -0.3 1005n -0.3 1005.05n 0 1030n 0 1030.05n 0.2)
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

* The run starts from uic because the operating point of this deck does not converge at ss;
* conversion 0 absorbs the start.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save vdd inp inn outp outn xdut.dp xdut.dn xdut.en xdut.sw xdut.done amp_go
tran 0.1n 1110n uic
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let vdd_now = v(vdd)[0]
let half = vdd_now / 2
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now

* residue before amp_go, output before the first fine decision
meas tran vi1 find vid at=154.9n
meas tran vo1 find vod at=167.4n
meas tran vi2 find vid at=254.9n
meas tran vo2 find vod at=267.4n
meas tran vi3 find vid at=354.9n
meas tran vo3 find vod at=367.4n
meas tran vi4 find vid at=454.9n
meas tran vo4 find vod at=467.4n
meas tran vi5 find vid at=554.9n
meas tran vo5 find vod at=567.4n
meas tran vi6 find vid at=654.9n
meas tran vo6 find vod at=667.4n
meas tran vo8 find vod at=867.4n
meas tran vo10 find vod at=1067.4n

* chord gains
let gain25 = (vo1 - vo2) / (vi1 - vi2)
let gain75 = (vo3 - vo4) / (vi3 - vi4)
let gain50 = (vo5 - vo6) / (vi5 - vi6)
let chord_diff_pct = 100 * (gain75 / gain25 - 1)
echo "gain25 = $&gain25"
echo "gain75 = $&gain75"
echo "gain50 = $&gain50"
echo "chord_diff_pct = $&chord_diff_pct"

* memory, one channel LSB being 6.25 mV at the output
let memory_lsb = (vo8 - vo10) / 6.25e-3
echo "memory_lsb = $&memory_lsb"

* t_amp and stop order at +50 mV
* stop_gap_ps runs from the NMOS tail gate at 10 % to the switch gate at 50 %; it must be positive.
meas tran t_go trig v(amp_go) val=$&half rise=1 td=550n targ v(xdut.done) val=$&half rise=1 td=550n
let tamp_ns = t_go * 1e9
echo "tamp_ns = $&tamp_ns"
meas tran t_tail_off when v(xdut.en) = $&low fall=1 td=550n
meas tran t_sw_open when v(xdut.sw) = $&half fall=1 td=550n
let stop_gap_ps = (t_sw_open - t_tail_off) * 1e12
echo "stop_gap_ps = $&stop_gap_ps"

* drain-switch drop at +-100 mV
* From 0.5 ns after the switches close to done, while the whole integrating current flows
let dropp = abs(v(xdut.dp) - v(outp))
let dropn = abs(v(xdut.dn) - v(outn))
meas tran t_sw7 when v(xdut.sw) = $&high rise=1 td=750n
meas tran t_sw9 when v(xdut.sw) = $&high rise=1 td=950n
meas tran t_done7 when v(xdut.done) = $&half rise=1 td=750n
meas tran t_done9 when v(xdut.done) = $&half rise=1 td=950n
let t_on7 = t_sw7 + 0.5n
let t_on9 = t_sw9 + 0.5n
meas tran dp7 max dropp from=$&t_on7 to=$&t_done7
meas tran dn7 max dropn from=$&t_on7 to=$&t_done7
meas tran dp9 max dropp from=$&t_on9 to=$&t_done9
meas tran dn9 max dropn from=$&t_on9 to=$&t_done9
let drop_mv = 1000 * max(max(dp7, dn7), max(dp9, dn9))
echo "drop_mv = $&drop_mv"

* drains' common mode at +-50 mV
* The common-mode pair has no vcm reference, so the drains settle where the NMOS and PMOS
* currents balance. Averaged from the tails closing to their opening, and taken at the end.
let drain_mid = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran t_on5 when v(xdut.en) = $&half rise=1 td=550n
meas tran t_off5 when v(xdut.en) = $&half fall=1 td=550n
meas tran t_on6 when v(xdut.en) = $&half rise=1 td=650n
meas tran t_off6 when v(xdut.en) = $&half fall=1 td=650n
meas tran mid5 avg drain_mid from=$&t_on5 to=$&t_off5
meas tran mid6 avg drain_mid from=$&t_on6 to=$&t_off6
meas tran end5 find drain_mid at=$&t_off5
meas tran end6 find drain_mid at=$&t_off6
let drain_cm = (mid5 + mid6) / 2
let drain_cm_offset_mv = 1000 * (drain_cm - half)
let drain_cm_end_offset_mv = 1000 * ((end5 + end6) / 2 - half)
echo "drain_cm = $&drain_cm"
echo "drain_cm_offset_mv = $&drain_cm_offset_mv"
echo "drain_cm_end_offset_mv = $&drain_cm_end_offset_mv"
.endc
.end
