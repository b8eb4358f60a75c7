GRISA linearity: eight inputs straddling four coarse transitions, after trim
.include blocks/grisa_analog.sp
.include benches/common/sequencer_cosim.sp
.include benches/common/grisa_cosim.sp
.include benches/common/fixture.sp
.include benches/common/stimulus.sp

.param dly_code = 6
vtest test 0 pwl(0 {vdd} {tmove + 10*tconv} {vdd} {tmove + 10*tconv + 50p} 0)
vstair stair 0 0

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
save v(dvalid) v(inp_s) v(inn_s) v(vddd) v(xdut.cp0) v(xdut.cp1) v(xdut.cp2) v(xdut.cp3) v(xdut.cp4)
save v(xdut.xanalog.topp) v(xdut.xanalog.topn) v(xdut.xanalog.ftopp) v(xdut.xanalog.ftopn)
source benches/common/settings.ctl
let run_stop = t_first + 34*t_conv + 10e-9
source benches/common/trim.ctl
source benches/common/word.ctl

* Transitions between coarse sums 3|4, 7|8, 8|9 and 12|13. Each is found by
* bisection from +-32 mV around its nominal place in four steps of four
* conversions (10 to 25), so that the final inputs (26 to 33) sit within
* 4 mV of where this part really switches and the residues reach their true
* extremes.
let below = vector(4)
let below[0] = 3
let below[1] = 7
let below[2] = 8
let below[3] = 12
let low = (below - 7.5)*0.1 - 0.032
let high = low + 0.064
let middle = (low + high)/2
let conversion = 10
while conversion lt 34
  let slot = conversion - 10
  let transition = slot - 4*floor(slot/4)
  if slot lt 16
    if slot gt 3 & transition eq 0
      source benches/common/word.ctl
      source benches/common/bisect.ctl
    end
    let level = middle[transition]
  else
    let slot = conversion - 26
    let transition = floor(slot/2)
    if slot eq 0
      source benches/common/word.ctl
      source benches/common/bisect.ctl
    end
    if slot - 2*transition eq 0
      let level = low[transition]
    else
      let level = high[transition]
    end
  end
  alter vstair dc = $&level
  let boundary = t_first + (conversion + 1)*t_conv - t_move
  stop when time = $&boundary
  resume
  let conversion = conversion + 1
end
resume

source benches/common/word.ctl
let code_first = 27
let code_count = 8
set codefile = conversions.txt
source benches/common/read_codes.ctl
set probefile = probes.txt
source benches/common/probe.ctl
.endc
.end
