* delay_line_tb: t_amp against the delay code

vsup vdd 0 {vdd}
vss vss 0 0

* start pulses every 20 ns through a kit buffer, loaded like the amplifier's control gates
vstart start_src 0 pulse(0 {vdd} 2n 50p 50p 10n 20n)
xbstart start start_src vdd vss sg13g2_buf_2
xdut start done dly0 dly1 dly2 dly3 vdd vss delay_line
xload done_b done vdd vss sg13g2_inv_1

* code bits set by alterparam between runs
.param code=8
vd0 dly0 0 {vdd*(code-2*floor(code/2))}
vd1 dly1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 dly2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 dly3 0 {vdd*floor(code/8)}

.option method=gear reltol=1e-4
.control
foreach c 0 4 8 12 15
  alterparam code=$c
  reset
  tran 5p 20n
  meas tran td trig v(start) val=0.5 rise=1 targ v(done) val=0.5 rise=1
  let tamp_ns = td * 1e9
  echo "tamp_ns_code$c = $&tamp_ns"
end
.endc
.end
