GRISA model parameters: coarse and fine array capacitances from charge steps on their top plates
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include @ROOT@/benches/common/fixture.sp
.include @DECKS@/chain.sp
.include dacs_sources.sp

* input held at vcm, delay code 8
vin in_s 0 {vcm_level}
rinp in_s inp 50
rinn in_s inn 50
xchain inp inn vcm vrefp vrefn 0 0 0 vddd trk 0 rst_amp
+ cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6
+ vdda vddd 0 model_chain

.control
save v(xchain.topp) v(xchain.topn) v(xchain.ftopp) v(xchain.ftopn) v(vrefp) v(vrefn) v(vcm)
tran 0.1n $&t_stop 0 $&t_max
source dacs_reads.ctl
rusage all
.endc
.end
