# Yosys synthesis of the sequencer to sg13g2_stdcell
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top grisa_sequencer rtl/grisa_sequencer.sv rtl/grisa_sequencer_core.sv
hierarchy -check -top grisa_sequencer

synth -top grisa_sequencer -flatten

# Only dfrbp_1 flip-flops, so every register is reset through RESET_B
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty -dont_use {*dfrbpq*} -dont_use {*sdf*} -dont_use {*dfrbp_2}
opt -purge

abc -D 5000 -liberty $liberty
opt_clean -purge

# Constants and aliased ports become kit cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o $out/grisa_sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr $out/grisa_sequencer.v
write_json $out/grisa_sequencer.json
