*ng_script
* One bisection step of the linearity search: the four conversions from dvalid
* pulse pulse_first on each halve the bracket of their transition, by the coarse
* sum that the sequencer set. Expects word.ctl to have run on the last transient.

let coarse = 8*(v(xdut.cp0) gt vth) + 4*(v(xdut.cp1) gt vth) + 2*(v(xdut.cp2) gt vth)
let coarse = coarse + (v(xdut.cp3) gt vth) + (v(xdut.cp4) gt vth)
let item = 0
while item lt 4
  let pulse = pulse_first + item
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tcoarse = tvalid - 8*t_clk
  meas tran csum find coarse at=$&tcoarse
  if csum gt below[item]
    let high[item] = middle[item]
  else
    let low[item] = middle[item]
  end
  let item = item + 1
end
let middle = (low + high)/2
