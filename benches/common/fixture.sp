* GRISA bench fixture: timing and trim constants, supplies and references

* conversion timing
* Conversion k tracks from tfirst + k tconv. The reset is released at trst, the two
* synchroniser flip-flops take the falling clock edges at 12.5 and 17.5 ns and the
* counter starts the first conversion on the next one.
.param tclk = 5n
.param tconv = {20*tclk}
.param trst = 11n
.param tfirst = 22.5n
* pins move this long before the conversion they are meant for, in the last cycle of the one before
.param tmove = 2n
.param tedge = 50p

* production trim: first code, designed gain step a code (as a fraction) and target reading
.param trim_first_code = 8
.param trim_step = 0.012
.param trim_target = 4

* references
.param vcm_level = {vdd/2}
.param ref_scale = 1.107
.param ref_half = {0.4*ref_scale}

* source resistance and pad capacitance of the clock and control pins
.param pin_res = 50
.param pin_cap = 300f

.func bit(c, i) {floor(c/pow(2, i)) - 2*floor(c/pow(2, i + 1))}

.csparam vdd_level = {vdd}
.csparam t_clk = {tclk}
.csparam t_conv = {tconv}
.csparam t_first = {tfirst}
.csparam t_move = {tmove}
.csparam t_edge = {tedge}
.csparam trim_first_code = {trim_first_code}
.csparam trim_step = {trim_step}
.csparam trim_target = {trim_target}
.csparam ref_half = {ref_half}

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
