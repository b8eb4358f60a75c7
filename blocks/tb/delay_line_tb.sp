* delay_line_tb: t_amp of the residue amplifier's delay line against the delay code

.include blocks/residue_amp.sp

.param code=8
.param wire=0

* drawn wiring of the delay line, estimated from the extracted core
* Without it the schematic's t_amp at the slow corner runs 25 to 30 % short of the extracted
* core's, and with it within 0.3 %. Runs on the schematic take --at wire=1; the extracted core
* carries its own, so wire stays 0 there. The trim plates couple to their stage node and to the
* next trim group, so those go in as couplings.
cw_go xdut.go vss {21f*wire}
cw_b1 xdut.b1 vss {9.5f*wire}
cw_b2 xdut.b2 vss {9.5f*wire}
cw_b3 xdut.b3 vss {9.5f*wire}
cw_b4 xdut.b4 vss {3.3f*wire}
cw_done xdut.done vss {11f*wire}
cw_a1 xdut.a1 vss {11.5f*wire}
cw_x1 xdut.x1 vss {3.4f*wire}
cw_t1_3 xdut.t1_3 vss {3.3f*wire}
cw_t1_3_a xdut.t1_3 xdut.a1 {2.3f*wire}
cw_t1_2 xdut.t1_2 vss {3.3f*wire}
cw_t1_2_a xdut.t1_2 xdut.a1 {0.8f*wire}
cw_t1_1 xdut.t1_1 vss {3.3f*wire}
cw_t1_1_a xdut.t1_1 xdut.a1 {0.8f*wire}
cw_t1_3_t1_2 xdut.t1_3 xdut.t1_2 {3.2f*wire}
cw_t1_2_t1_1 xdut.t1_2 xdut.t1_1 {3.2f*wire}
cw_a2 xdut.a2 vss {11.5f*wire}
cw_x2 xdut.x2 vss {3.4f*wire}
cw_t2_3 xdut.t2_3 vss {3.3f*wire}
cw_t2_3_a xdut.t2_3 xdut.a2 {2.3f*wire}
cw_t2_2 xdut.t2_2 vss {3.3f*wire}
cw_t2_2_a xdut.t2_2 xdut.a2 {0.8f*wire}
cw_t2_0 xdut.t2_0 vss {3.3f*wire}
cw_t2_0_a xdut.t2_0 xdut.a2 {0.8f*wire}
cw_t2_3_t2_2 xdut.t2_3 xdut.t2_2 {3.2f*wire}
cw_t2_2_t2_0 xdut.t2_2 xdut.t2_0 {3.2f*wire}
cw_a3 xdut.a3 vss {11.5f*wire}
cw_x3 xdut.x3 vss {3.4f*wire}
cw_t3_3 xdut.t3_3 vss {3.3f*wire}
cw_t3_3_a xdut.t3_3 xdut.a3 {2.3f*wire}
cw_t3_2 xdut.t3_2 vss {3.3f*wire}
cw_t3_2_a xdut.t3_2 xdut.a3 {0.8f*wire}
cw_t3_1 xdut.t3_1 vss {3.3f*wire}
cw_t3_1_a xdut.t3_1 xdut.a3 {0.8f*wire}
cw_t3_3_t3_2 xdut.t3_3 xdut.t3_2 {3.2f*wire}
cw_t3_2_t3_1 xdut.t3_2 xdut.t3_1 {3.2f*wire}
cw_a4 xdut.a4 vss {11.5f*wire}
cw_x4 xdut.x4 vss {3.4f*wire}
cw_t4_3 xdut.t4_3 vss {3.3f*wire}
cw_t4_3_a xdut.t4_3 xdut.a4 {2.3f*wire}
cw_t4_2 xdut.t4_2 vss {3.3f*wire}
cw_t4_2_a xdut.t4_2 xdut.a4 {0.8f*wire}
cw_t4_3_t4_2 xdut.t4_3 xdut.t4_2 {3.2f*wire}

vsup vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}

* one amplification with the inputs at vcm into 0.5 pF a side
vgo go_src 0 pulse(0 {vdd} 10n 50p 50p 30n 60n)
xbgo amp_go go_src vdd vss sg13g2_buf_2
vrst rst_src 0 0
xbrst rst rst_src vdd vss sg13g2_buf_2
vd0 d0_src 0 {vdd*(code-2*floor(code/2))}
vd1 d1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_src 0 {vdd*floor(code/8)}
xbd0 dly0 d0_src vdd vss sg13g2_buf_1
xbd1 dly1 d1_src vdd vss sg13g2_buf_1
xbd2 dly2 d2_src vdd vss sg13g2_buf_1
xbd3 dly3 d3_src vdd vss sg13g2_buf_1
xdut vcm vcm outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd vss residue_amp
xcp outp vss cap_cmim w=18.26u l=18.26u
xcn outn vss cap_cmim w=18.26u l=18.26u

* Each code starts from uic and settles for 10 ns before amp_go, because at the slow corner
* the operating point was not found for every code.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save vdd amp_go xdut.done
foreach c 0 1 2 4 8 15
  alterparam code=$c
  reset
  tran 20p 30n uic
  let half = v(vdd)[0] / 2
  meas tran t_go trig v(amp_go) val=$&half td=9n rise=1 targ v(xdut.done) val=$&half td=9n rise=1
  let tamp_ns = t_go * 1e9
  echo "tamp_ns_code$c = $&tamp_ns"
  set t$c = "$&tamp_ns"
end

* step and range, as fractions of t_amp at code 8
let step_pct = 100 * (($t15 / $t0)^(1/15) - 1)
let range_low_pct = 100 * ($t0 / $t8 - 1)
let range_high_pct = 100 * ($t15 / $t8 - 1)
echo "step_pct = $&step_pct"
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"
.endc
.end
