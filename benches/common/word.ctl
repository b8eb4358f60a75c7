*ng_script
* Output word and differential input of the last transient, as vectors.

let vth = vdd_level/2
let word = (v(dout0) gt vth) + 2*(v(dout1) gt vth) + 4*(v(dout2) gt vth) + 8*(v(dout3) gt vth)
let word = word + 16*(v(dout4) gt vth) + 32*(v(dout5) gt vth) + 64*(v(dout6) gt vth)
let word = word + 128*(v(dout7) gt vth) + 256*(v(dout8) gt vth) + 512*(v(dout9) gt vth)
let input = v(inp_s) - v(inn_s)
