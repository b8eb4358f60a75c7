*ng_script
* Appends one row per conversion to $probefile: dvalid pulse, output word, coarse
* sum, the amplifier's differential input just before amp_go rises and its output
* just before the first fine decision, and each fine top plate's distance from vcm
* just before amp_go.
* Expects word.ctl to have run on the last transient, and code_first, code_count.

source benches/common/coarse.ctl
let amp_in = v(xdut.xanalog.topp) - v(xdut.xanalog.topn)
let amp_out = v(xdut.xanalog.ftopp) - v(xdut.xanalog.ftopn)
let rest_p = v(xdut.xanalog.ftopp) - v(vcm)
let rest_n = v(xdut.xanalog.ftopn) - v(vcm)

let pulse = code_first
while pulse lt code_first + code_count
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tread = tvalid + 1e-9
  let tcoarse = tvalid - 8*t_clk
  let tin = tvalid - 10*t_clk - 0.2e-9
  let tout = tvalid - 7.5*t_clk - 0.2e-9
  meas tran dword find word at=$&tread
  meas tran csum find coarse at=$&tcoarse
  meas tran vamp_in find amp_in at=$&tin
  meas tran vamp_out find amp_out at=$&tout
  meas tran vrest_p find rest_p at=$&tin
  meas tran vrest_n find rest_n at=$&tin
  echo "$&pulse $&dword $&csum $&vamp_in $&vamp_out $&vrest_p $&vrest_n" >> $probefile
  let pulse = pulse + 1
end
