GRISA model parameters: residue amplifier between the coarse and fine arrays, one amplification a residue and delay code
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include @ROOT@/benches/common/fixture.sp
.include @DECKS@/chain.sp
.include amplifier_sources.sp

* the arrays rest with every cp, cn, fp and fn low
xchain inp inn vcm vrefp vrefn dly0 dly1 dly2 dly3 trk amp_go rst_amp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda vddd 0 model_chain

* input, 50 ohm a side; the sampler takes each residue straight onto the coarse top plates
einp inp_s 0 vol = 'vcm_level + v(residue)/2'
rinp inp_s inp 50
einn inn_s 0 vol = 'vcm_level - v(residue)/2'
rinn inn_s inn 50

.control
save v(xchain.topp) v(xchain.topn) v(xchain.ftopp) v(xchain.ftopn) v(xchain.xamp.en)
tran 0.1n $&t_stop 0 $&t_max
let vth = vdd_level/2
let residue_in = v(xchain.topp) - v(xchain.topn)
let residue_out = v(xchain.ftopp) - v(xchain.ftopn)
source amplifier_reads.ctl
rusage all
.endc
.end
