* GRISA bench fixture: supplies, references, clock and output loads
* Inputs, enable, reset, test and trim pins are set by each bench.

.param vcm_level = {vdd/2}
.param ref_scale = 1.045
.param ref_half = {0.4*ref_scale}
.param tclk = 5n
.param tconv = {20*tclk}
.param t0 = 22.5n
.param tmove = {t0 - 2n}
.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}

* references, 2 ohm with 1 nF at the pins
vcm_src vcm_s 0 {vcm_level}
rcm vcm_s vcm 2
ccm vcm 0 1n
vrefp_src vrefp_s 0 {vcm_level + ref_half}
rrefp vrefp_s vrefp 2
crefp vrefp 0 1n
vrefn_src vrefn_s 0 {vcm_level - ref_half}
rrefn vrefn_s vrefn 2
crefn vrefn 0 1n

* 200 MHz clock, 50 ps edges, rising at multiples of tclk
vclk clk 0 pulse(0 {vdd} 0 50p 50p {tclk/2 - 50p} {tclk})

* output loads, about one gate input and its wire each
cld0 dout0 0 5f
cld1 dout1 0 5f
cld2 dout2 0 5f
cld3 dout3 0 5f
cld4 dout4 0 5f
cld5 dout5 0 5f
cld6 dout6 0 5f
cld7 dout7 0 5f
cld8 dout8 0 5f
cld9 dout9 0 5f
cldv dvalid 0 5f
