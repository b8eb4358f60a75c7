# GRISA sequencer: 200 MHz conversion clock and the analog blocks around it
source /opt/signoff/sdc.tcl

# Conversion clock
# Every register takes the falling edge of clk through the input NAND with en.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator strobes
# cmpc and cmpf are clk gated by a register, and the comparators evaluate while they are high.
# We make them generated clocks on their ports, so the decisions and the DAC settling are
# timed against the strobe as it leaves the block. -combinational keeps OpenSTA from tracing
# their latency through the enable registers.
create_generated_clock -name coarse_strobe -source [get_ports clk] -combinational [get_ports cmpc]
create_generated_clock -name fine_strobe -source [get_ports clk] -combinational [get_ports cmpf]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Pin edges and loads
# The benches drive the pins through 50 ohm onto a 300 fF pad with 50 ps edges.
set_input_transition 0.05 [get_ports {clk rst_n en test}]
# The coarse comparator's latch output reaches the block through an sg13g2_buf_1, the fine
# one's through an sg13g2_buf_4.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports ccmp]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports fcmp]
# The analog top rebuffers every control line next to its block (sg13g2_buf_4 on trk and the
# strobes, sg13g2_buf_2 elsewhere) and estimates 5 or 3 fF of routing; the benches load dout
# and dvalid with 5 fF.
set_load 0.0087 [get_ports {trk cmpc cmpf}]
set_load 0.0077 [get_ports {amp_go rst_amp}]
set_load 0.0057 [get_ports {cp[*] cn[*] fp[*] fn[*]}]
set_load 0.005 [get_ports {dout[*] dvalid}]

# Analog figures, ns, at the slow and fast corners
# A session that times one corner names it in analog_corner. The flow loads both corners at
# once and takes the slow figures for late bounds and the fast ones for early bounds, because
# a slow figure against fast cells asks for hold buffers that neither corner needs.
set timed_corner [expr {[info exists ::analog_corner] ? $::analog_corner : "both"}]
switch -- $timed_corner {
  slow { lassign {0 0} late early }
  fast { lassign {1 1} late early }
  both { lassign {0 1} late early }
  default { error "analog_corner is $timed_corner; the figures are for slow and fast" }
}
# Decisions are for 1 mV, from the strobe at its rebuffer to the latch output. coarse_comparator_tb
# gives 0.98 and 0.38 ns. fine_comparator_tb gives 1.26 ns at slow to its latch split, and the
# same deck with the channel's sg13g2_buf_4 on the strobe and on outp gives 1.64 and 0.53 ns
# to outp.
set coarse_decide [lindex {0.98 0.38} $late]
set fine_decide [lindex {1.64 0.53} $late]
set coarse_decide_early [lindex {0.98 0.38} $early]
set fine_decide_early [lindex {1.64 0.53} $early]
# Settling from the control at its rebuffer: coarse_dac_tb's worst step to 0.1 % (0.95 and
# 0.42 ns), and fine_dac_tb's two steps timed to a quarter LSB with the schematic core (0.69
# and 0.29 ns; with the extracted core its deck finds no operating point at slow).
set coarse_settle [lindex {0.95 0.42} $late]
set fine_settle [lindex {0.69 0.29} $late]
# t_amp at code 15 at the slow corner is 9.59 ns from amp_go after its rebuffer (delay_line_tb,
# schematic), and we allow 0.2 ns more for the rebuffer and the tails' turn-off. It serves at
# fast too.
set amplify_max [expr {9.59 + 0.2}]
# rst_amp at its rebuffer to the fine latch's outp falling at the fast corner (fine_comparator_tb
# with a clear pulse through sg13g2_buf_2), the earlier end, at both corners
set clear_min 0.085
# Every run above is schematic.

# Comparator decisions
# A decision can't change before its strobe rises, so the early bound is the strobe itself.
set_input_delay -clock coarse_strobe -max $coarse_decide [get_ports ccmp]
set_input_delay -clock coarse_strobe -min 0 [get_ports ccmp]
set_input_delay -clock fine_strobe -max $fine_decide [get_ports fcmp]
set_input_delay -clock fine_strobe -min 0 [get_ports fcmp]

# The output register takes f8 from fcmp on the load edge, which also raises rst_amp and so
# clears the fine latch. The clear can't reach fcmp before clear_min after the clock of the
# registers, counted from their mean clock arrival, the least over the loaded corners. The
# clock-to-output delay of rst_amp is left out, which covers that register's skew.
set register_clock {}
foreach scene [sta::scenes] {
  lappend register_clock [mean_clock_arrival clk $scene]
}
set register_clock [tcl::mathfunc::min {*}$register_clock]
set_input_delay -clock clk -clock_fall -add_delay -min [expr {$register_clock + $clear_min}] [get_ports fcmp]

# DAC and sampler controls
# They move on the falling edge, and the top plates must settle before the next strobe. They
# must also hold until the comparator has decided on the strobe before.
set_output_delay -clock coarse_strobe -max $coarse_settle [get_ports {trk rst_amp cp[*] cn[*]}]
set_output_delay -clock coarse_strobe -min [expr {-$coarse_decide_early}] [get_ports {trk rst_amp cp[*] cn[*]}]
set_output_delay -clock fine_strobe -max $fine_settle [get_ports {fp[*] fn[*]}]
set_output_delay -clock fine_strobe -min [expr {-$fine_decide_early}] [get_ports {fp[*] fn[*]}]

# amp_go rises 12.5 ns before the first fine strobe, and the amplifier's outputs are final
# up to amplify_max after it.
set_output_delay -clock fine_strobe -max $amplify_max [get_ports amp_go]
set_output_delay -clock fine_strobe -min [expr {-$fine_decide_early}] [get_ports amp_go]
# Multicycle: amp_go to the third fine strobe edge, the one of the first fine decision
set_multicycle_path 3 -setup -to [get_ports amp_go]
set_multicycle_path 2 -hold -to [get_ports amp_go]

# Outputs of the macro
# dout and dvalid must settle within the half cycle after the load edge, so a receiver can
# take them on the next rising edge of clk.
set_output_delay -clock clk -max 0 [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] dvalid}]

# Test mode pin
# The tester moves test 2 ns before the falling edge that starts a conversion, as the benches do.
set_input_delay -clock clk -max 0.5 [get_ports test]
set_input_delay -clock clk -min 0.5 [get_ports test]

# Reset and enable
# Both are asynchronous. The release passes two flip-flops on the restarted clock, which also
# absorb a short first pulse from the NAND when en rises while clk is high.
# Exception: a bound of one period in place of a timed path
set_max_delay $clk_period -from [get_ports {rst_n en}]
# Exception: no hold check on an asynchronous input
set_false_path -hold -from [get_ports {rst_n en}]
