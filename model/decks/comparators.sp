GRISA model parameters: comparator thresholds from an input staircase, and their integration times
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include @ROOT@/benches/common/fixture.sp
.include comparators_sources.sp

* Trap stops on "timestep too small" at some clock edges of these latches. Gear gets
* through, as in the comparator testbenches.
* The staircase steps by 0.1 mV on a common mode of vdd/2, finer than the channel's reltol of
* 1e-3 resolves. At that reltol the fine comparator's decisions scattered over +-1 mV at the
* fast corner, and at 1e-5 they flip once, between -0.1 and +0.1 mV.
.option method=gear reltol=1e-5

* clock, high in the second half of each 5 ns cycle, through the analog top's buffers
vclk clk_s 0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
xbclkc clkc clk_s vddd 0 sg13g2_buf_4
xbclkf clkf clk_s vddd 0 sg13g2_buf_4
cw_clkc clkc 0 5f
cw_clkf clkf 0 5f

* coarse comparator on 1 pF top plates, 50 ohm a side
ecinp cinp_s 0 vol = 'vcm_level + v(stair_coarse)/2'
rcinp cinp_s cinp 50
ecinn cinn_s 0 vol = 'vcm_level - v(stair_coarse)/2'
rcinn cinn_s cinn 50
xctopp cinp 0 cap_cmim w=25.8u l=25.8u
xctopn cinn 0 cap_cmim w=25.8u l=25.8u
xccmp cinp cinn clkc 0 coutp coutn vdda 0 coarse_comparator
xbcoutp cbufp coutp vddd 0 sg13g2_buf_1
xbcoutn cbufn coutn vddd 0 sg13g2_buf_1

* fine comparator on 0.5 pF top plates
efinp finp_s 0 vol = 'vcm_level + v(stair_fine)/2'
rfinp finp_s finp 50
efinn finn_s 0 vol = 'vcm_level - v(stair_fine)/2'
rfinn finn_s finn 50
xftopp finp 0 cap_cmim w=18.2u l=18.2u
xftopn finn 0 cap_cmim w=18.2u l=18.2u
xfcmp finp finn clkf 0 foutp foutn vdda 0 fine_comparator
xbfoutp fbufp foutp vddd 0 sg13g2_buf_1
xbfoutn fbufn foutn vddd 0 sg13g2_buf_1

.control
save v(clkc) v(clkf) v(coutp) v(foutp) v(cinp) v(cinn) v(finp) v(finn)
save v(xccmp.dp) v(xccmp.dn) v(xfcmp.dip) v(xfcmp.din)
tran 5p $&t_stop 0 $&t_max
let vth = vdd_level/2
let coarse_in = v(cinp) - v(cinn)
let fine_in = v(finp) - v(finn)

* integration time: the two integration nodes together fall 0.7 V from the second clock edge
let level = 2*vdd_level - 0.7
let coarse_sum = v(xccmp.dp) + v(xccmp.dn)
let fine_sum = v(xfcmp.dip) + v(xfcmp.din)
meas tran coarse_tint trig v(clkc) val=$&vth rise=2 targ coarse_sum val=$&level fall=2
meas tran fine_tint trig v(clkf) val=$&vth rise=2 targ fine_sum val=$&level fall=2
echo "$&coarse_tint $&fine_tint" > comparators_tint.txt

source comparators_reads.ctl
rusage all
.endc
.end
