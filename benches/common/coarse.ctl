*ng_script
* Coarse sum that the sequencer set (b1 weighs 8, b2 4, b3 2, b4 and b5 1), as a vector
* of the last transient. Expects word.ctl to have run, for vth.

let coarse = 8*(v(xdut.cp0) gt vth) + 4*(v(xdut.cp1) gt vth) + 2*(v(xdut.cp2) gt vth)
let coarse = coarse + (v(xdut.cp3) gt vth) + (v(xdut.cp4) gt vth)
