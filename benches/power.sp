GRISA power: one conversion at 10 MS/s with the routed sequencer
.include benches/common/top_gates.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* One conversion from reset, at the first trim code, and the start of the next. Power
* is averaged over the whole conversion, from the sequencer's trk rising at its start to
* trk rising at the start of the next, both inside the run. The first conversion after
* reset is measured because the gate-level sequencer makes this the slowest run. A
* three-conversion design run at typical, with the synthesised sequencer and its wire
* loads, averaged 0.4662 mW over this window and 0.4686 and 0.4697 mW over the next two
* periods (trk to trk, dvalid to dvalid), so the first conversion reads about 0.6 % low.
.param lsb = {1.6/1024}
.param vin_start = {(615 - 511.5)*lsb}

.control
* Sourcing a script clears the save list, so the clock sink nets are read first.
source build/flow/grisa_sequencer_clocks.ctl
if $?clock_sinks eq 0
  echo "ERROR: build/flow/grisa_sequencer_clocks.ctl gave no clock sink nets"
  quit 1
end
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(xdut.fcmp) v(xdut.rst_amp) v(xdut.trk)
foreach sink $clock_sinks
  save v(xdut.xsequencer.$sink)
end
save v(vdda) v(vddd) v(vcm_s) v(vrefp_s) v(vrefn_s) i(vvdda) i(vvddd) i(vcm_src) i(vrefp_src) i(vrefn_src)

let t_end = t_first + t_conv + t_clk/2
tran 0.5n $&t_end

source benches/common/word.ctl
let code_first = 1
let code_count = 1
set codefile = conversions.txt
source benches/common/read_codes.ctl

* Power drawn from every supply and reference over the first conversion
let drawn = -(v(vdda)*i(vvdda) + v(vddd)*i(vvddd) + v(vcm_s)*i(vcm_src) + v(vrefp_s)*i(vrefp_src) + v(vrefn_s)*i(vrefn_src))
meas tran tstart when v(xdut.trk)=vth rise=1
meas tran tnext when v(xdut.trk)=vth rise=2
meas tran power_w avg drawn from=$&tstart to=$&tnext
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"

* Capture of the last fine decision. The output register takes it from the fine
* comparator on the clock edge that raises rst_amp, which then clears the comparator's
* latch. If the conversion's last decision is 1, the margin runs from the latest
* flip-flop clock, the last of the clock tree's sink nets to rise, to fcmp falling and
* must exceed the register's hold time. The last decision is the code's LSB, so the
* input sits at the centre of code 615, which converted to 613 at typical in a design run
* with the routed sequencer (the centres of codes 613 and 614 gave 612 and 614). Another
* route of the sequencer can move the code, and capture_decisions says whether the
* margin was checked.
meas tran tvalid when v(dvalid)=vth rise=1
let tlook = tvalid - t_clk/2
let tafter = tvalid + 1e-9
let clocked = 0
foreach sink $clock_sinks
  let sink_edge = -1
  meas tran sink_edge when v(xdut.xsequencer.$sink)=vth rise=1 td=$&tlook
  if sink_edge lt tlook
    echo "ERROR: no load edge on clock sink net $sink"
    quit 1
  end
  let clocked = max(clocked, sink_edge)
end
let tbefore = clocked - 0.1e-9
meas tran decision find v(xdut.fcmp) at=$&tbefore
meas tran bit0 find v(dout0) at=$&tafter
let capture_decisions = decision gt vth
if capture_decisions gt 0
  meas tran cleared when v(xdut.fcmp)=vth fall=1 td=$&tbefore
  let capture_margin_ps = (cleared - clocked)*1e12
  let capture_misses = bit0 lt vth
  echo "capture_margin_ps = $&capture_margin_ps"
  echo "capture_misses = $&capture_misses"
end
echo "capture_decisions = $&capture_decisions"
.endc
.end
