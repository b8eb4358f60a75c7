*ng_script
* One bisection step of the linearity bench: the four conversions before the
* current one each halve the bracket of their transition, using the coarse sum
* that the sequencer set.

let coarse = 8*(v(xdut.cp0) gt vth) + 4*(v(xdut.cp1) gt vth) + 2*(v(xdut.cp2) gt vth)
let coarse = coarse + (v(xdut.cp3) gt vth) + (v(xdut.cp4) gt vth)
let step_item = 0
while step_item lt 4
  let pulse = conversion - 4 + step_item + 1
  meas tran tvalid when v(dvalid)=vth rise=$&pulse
  let tcoarse = tvalid - 40e-9
  meas tran csum find coarse at=$&tcoarse
  if csum gt below[step_item]
    let high[step_item] = middle[step_item]
  else
    let low[step_item] = middle[step_item]
  end
  let step_item = step_item + 1
end
let middle = (low + high)/2
