* delay_line_tb: t_amp of the residue amplifier's delay line against the delay code

.include blocks/residue_amp.sp

.param code=8

vsup vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}

* one amplification with the inputs at vcm into 0.5 pF a side
vgo go_src 0 pulse(0 {vdd} 5n 50p 50p 30n 60n)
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

.option method=gear reltol=1e-4 rshunt=1e12
.control
save vdd amp_go xdut.done
foreach c 0 1 2 4 8 15
  alterparam code=$c
  reset
  tran 20p 25n
  let half = v(vdd)[0] / 2
  meas tran t_go trig v(amp_go) val=$&half rise=1 targ v(xdut.done) val=$&half rise=1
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
