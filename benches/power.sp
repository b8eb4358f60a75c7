GRISA power: five conversions at 10 MS/s with the gate-level sequencer
.include benches/common/top_gates.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* Six conversions at the first trim code. Power is averaged from the first dvalid
* to the sixth, over conversions 1 to 5, whose inputs are spread over the range.
.param lsb = {1.6/1024}
.param vin_start = {(610 - 511.5)*lsb}
.csparam level1 = {(130 - 511.5)*lsb}
.csparam level2 = {(900 - 511.5)*lsb}
.csparam level3 = {(505 - 511.5)*lsb}
.csparam level4 = {(333 - 511.5)*lsb}
.csparam level5 = {(701 - 511.5)*lsb}
.csparam level0 = {(610 - 511.5)*lsb}

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(xdut.fcmp) v(xdut.rst_amp)
save v(xdut.xsequencer.clk_n_0) v(xdut.xsequencer.clk_n_1) v(xdut.xsequencer.clk_n_2)
save v(xdut.xsequencer.clk_n_3) v(xdut.xsequencer.clk_n_4)
save v(vdda) v(vddd) v(vcm_s) v(vrefp_s) v(vrefn_s) i(vvdda) i(vvddd) i(vcm_src) i(vrefp_src) i(vrefn_src)

* inputs, one a conversion
let levels = vector(6)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let levels[5] = level5
let m1 = t_first + t_conv - t_move
let m2 = t_first + 2*t_conv - t_move
let m3 = t_first + 3*t_conv - t_move
let m4 = t_first + 4*t_conv - t_move
let m5 = t_first + 5*t_conv - t_move
let e1 = m1 + t_edge
let e2 = m2 + t_edge
let e3 = m3 + t_edge
let e4 = m4 + t_edge
let e5 = m5 + t_edge
alter @vstair[pwl] = [ 0 $&level0 $&m1 $&level0 $&e1 $&level1 $&m2 $&level1 $&e2 $&level2 $&m3 $&level2 $&e3 $&level3 $&m4 $&level3 $&e4 $&level4 $&m5 $&level4 $&e5 $&level5 ]
let t_end = t_first + 6*t_conv
tran 0.5n $&t_end

source benches/common/word.ctl
let code_first = 2
let code_count = 5
set codefile = conversions.txt
source benches/common/read_codes.ctl

* Power drawn from every supply and reference between the first and the sixth dvalid
let drawn = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd) + v(vcm_s)*i(vcm_src) + v(vrefp_s)*i(vrefp_src) + v(vrefn_s)*i(vrefn_src))
meas tran tfirst when v(dvalid)=vth rise=1
meas tran tsixth when v(dvalid)=vth rise=6
meas tran power_w avg drawn from=$&tfirst to=$&tsixth
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* Capture of the last fine decision. The output register takes it from the fine
* comparator on the clock edge that raises rst_amp, which then clears the comparator's
* latch. The margin runs from the latest flip-flop clock to fcmp falling, on every
* conversion whose last decision is 1; it must exceed the register's hold time.
let margin = 1
let captured = 0
let deciding = 0
let pulse = 1
while pulse le 6
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tlook = tvalid - t_clk/2
  let tafter = tvalid + 1e-9
  meas tran clock0 when v(xdut.xsequencer.clk_n_0)=vth rise=1 td=$&tlook
  meas tran clock1 when v(xdut.xsequencer.clk_n_1)=vth rise=1 td=$&tlook
  meas tran clock2 when v(xdut.xsequencer.clk_n_2)=vth rise=1 td=$&tlook
  meas tran clock3 when v(xdut.xsequencer.clk_n_3)=vth rise=1 td=$&tlook
  meas tran clock4 when v(xdut.xsequencer.clk_n_4)=vth rise=1 td=$&tlook
  let clocked = max(max(max(clock0, clock1), max(clock2, clock3)), clock4)
  let tbefore = clocked - 0.1e-9
  meas tran decision find v(xdut.fcmp) at=$&tbefore
  meas tran bit0 find v(dout0) at=$&tafter
  if decision gt vth
    let deciding = deciding + 1
    meas tran cleared when v(xdut.fcmp)=vth fall=1 td=$&tbefore
    if cleared - clocked lt margin
      let margin = cleared - clocked
    end
    if bit0 gt vth
      let captured = captured + 1
    end
  end
  let pulse = pulse + 1
end
let capture_margin_ps = margin*1e12
let capture_misses = deciding - captured
echo "capture_margin_ps = $&capture_margin_ps"
echo "capture_misses = $&capture_misses"
.endc
.end
