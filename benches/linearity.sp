GRISA linearity: eight inputs straddling four coarse transitions, after trim
.include benches/common/top_rtl.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

.param test_start = 1

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4) v(vcm)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
let t_step = 0.5n
let run_stop = t_first + 28*t_conv
source benches/common/trim.ctl

* Transitions between coarse sums 3|4, 7|8, 8|9 and 12|13, nominally at -0.45, -0.05,
* +0.05 and +0.45 V. The coarse comparator's offset and the DACs' mismatch move them,
* by 8 to 16 mV in mismatch sample 3 (design run at typical). Each transition is
* found by a walk: one input at its nominal place, then inputs 8 mV apart towards the
* other side until the coarse sum crosses, at most 32 mV. The last two inputs of
* each walk are its pair; they straddle the transition 8 mV apart, so both residues lie
* within 8 mV of their extremes. linearity_pairs.txt gives each pair's dvalid pulses.
let below = vector(4)
let below[0] = 3
let below[1] = 7
let below[2] = 8
let below[3] = 12
let nominal = (below - 7.5)*0.1
let beyond = 0.008
let most_steps = 5

* test mode ends with the trim
set pin = vtest
let pin_from = vdd_level
let pin_to = 0
source benches/common/move_pin.ctl

set pin = vstair
let stair_now = 0
let slot = 0
let pair = 0
let step = 0
let first_above = 0
let direction = 0
while pair lt 4
  let conversion = trim_end + slot
  let pin_at = t_first + conversion*t_conv - t_move
  if slot gt 0
    stop when time = $&pin_at
    resume
  end
  if step gt 0
    * coarse sum of the conversion just done (dvalid pulse conversion)
    source benches/common/word.ctl
    source benches/common/coarse.ctl
    meas tran tvalid when v(dvalid)=vth rise=$&conversion
    let tcoarse = tvalid - 8*t_clk
    meas tran csum find coarse at=$&tcoarse
    let above = csum gt below[pair]
    if step eq 1
      let first_above = above
      let direction = 1 - 2*above
    end
    if above ne first_above
      let pulse_a = conversion - 1
      echo "$&pair $&pulse_a $&conversion" >> linearity_pairs.txt
      let pair = pair + 1
      let step = 0
    else
      if step ge most_steps
        echo "ERROR: transition $&pair was not crossed within $&most_steps steps"
        quit 1
      end
    end
  end
  if pair lt 4
    if step eq 0
      let level = nominal[pair]
    else
      let level = nominal[pair] + direction*beyond*step
    end
    let pin_from = stair_now
    let pin_to = level
    source benches/common/move_pin.ctl
    let stair_now = level
    let step = step + 1
    let slot = slot + 1
  end
end
let search_count = slot

source benches/common/word.ctl
let code_first = trim_end + 1
let code_count = search_count
set codefile = conversions.txt
source benches/common/read_codes.ctl
set probefile = probes.txt
source benches/common/probe.ctl
.endc
.end
