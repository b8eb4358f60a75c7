*ng_script
* Appends one row per conversion to $codefile: dvalid pulse, its time, the
* differential input at the sampling instant, at the start of tracking and at
* the end of amplification (it must not move between them), and the output word.
* Expects word.ctl to have run on the last transient, and code_first, code_count.

let pulse = code_first
while pulse lt code_first + code_count
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tread = tvalid + 1e-9
  let tsample = tvalid - 16*t_clk
  let tstart = tsample - 2.5*t_clk
  let tsettle = tsample + 9*t_clk
  meas tran dword find word at=$&tread
  meas tran vsample find input at=$&tsample
  meas tran vstart find input at=$&tstart
  meas tran vsettle find input at=$&tsettle
  echo "$&pulse $&tvalid $&vsample $&vstart $&vsettle $&dword" >> $codefile
  let pulse = pulse + 1
end
