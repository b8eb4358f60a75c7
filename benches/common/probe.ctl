*ng_script
* Appends one row per conversion to $probefile: dvalid pulse, output word,
* coarse sum, and the amplifier's differential input just before amp_go rises
* and its output just before the first fine decision.
* Expects word.ctl to have run on the last transient, and code_first, code_count.

let coarse = 8*(v(xdut.cp0) gt vth) + 4*(v(xdut.cp1) gt vth) + 2*(v(xdut.cp2) gt vth)
let coarse = coarse + (v(xdut.cp3) gt vth) + (v(xdut.cp4) gt vth)
let amp_in = v(xdut.xanalog.topp) - v(xdut.xanalog.topn)
let amp_out = v(xdut.xanalog.ftopp) - v(xdut.xanalog.ftopn)

let pulse = code_first
while pulse lt code_first + code_count
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tread = tvalid + 2.5e-9
  let tcoarse = tvalid - 40e-9
  let tin = tvalid - 50.2e-9
  let tout = tvalid - 37.7e-9
  meas tran dword find word at=$&tread
  meas tran csum find coarse at=$&tcoarse
  meas tran vamp_in find amp_in at=$&tin
  meas tran vamp_out find amp_out at=$&tout
  echo "$&pulse $&dword $&csum $&vamp_in $&vamp_out" >> $probefile
  let pulse = pulse + 1
end
