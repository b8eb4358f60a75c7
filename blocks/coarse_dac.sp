* coarse_dac: split-capacitor coarse array, 16 units a side, with its bottom-plate drivers

.subckt coarse_dac topp topn cp0 cp1 cp2 cp3 cp4 cn0 cn1 cn2 cn3 cn4 vrefp vrefn vdd vss

* local control inverters for the lower halves
mcpinv0n cpb0 cp0 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* sized so the lower half moves with the upper half, which cp drives directly; a smaller one lets the top-plate common mode kick by 30 mV
mcpinv0p cpb0 cp0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* twice the nmos for equal edges
mcninv0n cnb0 cn0 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* sized so the lower half moves with the upper half, which cn drives directly; a smaller one lets the top-plate common mode kick by 30 mV
mcninv0p cnb0 cn0 vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* twice the nmos for equal edges
mcpinv1n cpb1 cp1 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* same ratio to the driver gates as in weight 0
mcpinv1p cpb1 cp1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* twice the nmos for equal edges
mcninv1n cnb1 cn1 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* same ratio to the driver gates as in weight 0
mcninv1p cnb1 cn1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* twice the nmos for equal edges
mcpinv2n cpb2 cp2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* same ratio to the driver gates as in weight 0
mcpinv2p cpb2 cp2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* twice the nmos for equal edges
mcninv2n cnb2 cn2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* same ratio to the driver gates as in weight 0
mcninv2p cnb2 cn2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* twice the nmos for equal edges
mcpinv3n cpb3 cp3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same ratio to the driver gates as in weight 0
mcpinv3p cpb3 cp3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges
mcninv3n cnb3 cn3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same ratio to the driver gates as in weight 0
mcninv3p cnb3 cn3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges
mcpinv4n cpb4 cp4 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same ratio to the driver gates as in weight 0
mcpinv4p cpb4 cp4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges
mcninv4n cnb4 cn4 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* same ratio to the driver gates as in weight 0
mcninv4p cnb4 cn4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* twice the nmos for equal edges

* bottom-plate drivers, pmos passes vrefp and nmos passes vrefn
* each side's upper half of weight k rests on vrefp, its lower half on vrefn
mdpu0p bpu0 cp0 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* 9.6 um, 0.1 % settling of 8 half-units in well under 2.5 ns
mdpu0n bpu0 cp0 vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4 um, same time constant as the pmos
mdpl0p bpl0 cnb0 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* 1.2 um per half-unit
mdpl0n bpl0 cnb0 vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 um per half-unit
mdnu0p bnu0 cn0 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* 1.2 um per half-unit
mdnu0n bnu0 cn0 vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 um per half-unit
mdnl0p bnl0 cpb0 vrefp vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
* 1.2 um per half-unit
mdnl0n bnl0 cpb0 vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.5 um per half-unit
mdpu1p bpu1 cp1 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* 1.2 um per half-unit
mdpu1n bpu1 cp1 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um per half-unit
mdpl1p bpl1 cnb1 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* 1.2 um per half-unit
mdpl1n bpl1 cnb1 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um per half-unit
mdnu1p bnu1 cn1 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* 1.2 um per half-unit
mdnu1n bnu1 cn1 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um per half-unit
mdnl1p bnl1 cpb1 vrefp vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
* 1.2 um per half-unit
mdnl1n bnl1 cpb1 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.5 um per half-unit
mdpu2p bpu2 cp2 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1.2 um per half-unit
mdpu2n bpu2 cp2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um per half-unit
mdpl2p bpl2 cnb2 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1.2 um per half-unit
mdpl2n bpl2 cnb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um per half-unit
mdnu2p bnu2 cn2 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1.2 um per half-unit
mdnu2n bnu2 cn2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um per half-unit
mdnl2p bnl2 cpb2 vrefp vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 1.2 um per half-unit
mdnl2n bnl2 cpb2 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um per half-unit
mdpu3p bpu3 cp3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdpu3n bpu3 cp3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdpl3p bpl3 cnb3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdpl3n bpl3 cnb3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdnu3p bnu3 cn3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdnu3n bnu3 cn3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdnl3p bnl3 cpb3 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdnl3n bnl3 cpb3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdpu4p bpu4 cp4 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdpu4n bpu4 cp4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdpl4p bpl4 cnb4 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdpl4n bpl4 cnb4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdnu4p bnu4 cn4 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdnu4n bnu4 cn4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit
mdnl4p bnl4 cpb4 vrefp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um per half-unit
mdnl4n bnl4 cpb4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5 um per half-unit

* capacitor array, one cap_cmim instance per half-unit so every unit mismatches on its own
* 4.51 um square is 31.2 fF, 32 of them make 1.0 pF a side
xcpu0_0 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_1 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_2 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_3 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_4 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_5 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_6 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpu0_7 topp bpu0 cap_cmim w=4.51u l=4.51u
xcpl0_0 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_1 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_2 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_3 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_4 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_5 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_6 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpl0_7 topp bpl0 cap_cmim w=4.51u l=4.51u
xcpu1_0 topp bpu1 cap_cmim w=4.51u l=4.51u
xcpu1_1 topp bpu1 cap_cmim w=4.51u l=4.51u
xcpu1_2 topp bpu1 cap_cmim w=4.51u l=4.51u
xcpu1_3 topp bpu1 cap_cmim w=4.51u l=4.51u
xcpl1_0 topp bpl1 cap_cmim w=4.51u l=4.51u
xcpl1_1 topp bpl1 cap_cmim w=4.51u l=4.51u
xcpl1_2 topp bpl1 cap_cmim w=4.51u l=4.51u
xcpl1_3 topp bpl1 cap_cmim w=4.51u l=4.51u
xcpu2_0 topp bpu2 cap_cmim w=4.51u l=4.51u
xcpu2_1 topp bpu2 cap_cmim w=4.51u l=4.51u
xcpl2_0 topp bpl2 cap_cmim w=4.51u l=4.51u
xcpl2_1 topp bpl2 cap_cmim w=4.51u l=4.51u
xcpu3_0 topp bpu3 cap_cmim w=4.51u l=4.51u
xcpl3_0 topp bpl3 cap_cmim w=4.51u l=4.51u
xcpu4_0 topp bpu4 cap_cmim w=4.51u l=4.51u
xcpl4_0 topp bpl4 cap_cmim w=4.51u l=4.51u
xcnu0_0 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_1 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_2 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_3 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_4 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_5 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_6 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnu0_7 topn bnu0 cap_cmim w=4.51u l=4.51u
xcnl0_0 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_1 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_2 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_3 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_4 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_5 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_6 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnl0_7 topn bnl0 cap_cmim w=4.51u l=4.51u
xcnu1_0 topn bnu1 cap_cmim w=4.51u l=4.51u
xcnu1_1 topn bnu1 cap_cmim w=4.51u l=4.51u
xcnu1_2 topn bnu1 cap_cmim w=4.51u l=4.51u
xcnu1_3 topn bnu1 cap_cmim w=4.51u l=4.51u
xcnl1_0 topn bnl1 cap_cmim w=4.51u l=4.51u
xcnl1_1 topn bnl1 cap_cmim w=4.51u l=4.51u
xcnl1_2 topn bnl1 cap_cmim w=4.51u l=4.51u
xcnl1_3 topn bnl1 cap_cmim w=4.51u l=4.51u
xcnu2_0 topn bnu2 cap_cmim w=4.51u l=4.51u
xcnu2_1 topn bnu2 cap_cmim w=4.51u l=4.51u
xcnl2_0 topn bnl2 cap_cmim w=4.51u l=4.51u
xcnl2_1 topn bnl2 cap_cmim w=4.51u l=4.51u
xcnu3_0 topn bnu3 cap_cmim w=4.51u l=4.51u
xcnl3_0 topn bnl3 cap_cmim w=4.51u l=4.51u
xcnu4_0 topn bnu4 cap_cmim w=4.51u l=4.51u
xcnl4_0 topn bnl4 cap_cmim w=4.51u l=4.51u

* estimated wire loads
cw_topp topp vss 6f
* top-plate strap across the array and out to the sampler, comparator and amplifier
cw_topn topn vss 6f
* same as topp

* bottom plates to substrate, about 5 % of each half
cw_bpu0 bpu0 vss 12f
cw_bpl0 bpl0 vss 12f
cw_bpu1 bpu1 vss 6f
cw_bpl1 bpl1 vss 6f
cw_bpu2 bpu2 vss 3f
cw_bpl2 bpl2 vss 3f
cw_bpu3 bpu3 vss 1.5f
cw_bpl3 bpl3 vss 1.5f
cw_bpu4 bpu4 vss 1.5f
cw_bpl4 bpl4 vss 1.5f
cw_bnu0 bnu0 vss 12f
cw_bnl0 bnl0 vss 12f
cw_bnu1 bnu1 vss 6f
cw_bnl1 bnl1 vss 6f
cw_bnu2 bnu2 vss 3f
cw_bnl2 bnl2 vss 3f
cw_bnu3 bnu3 vss 1.5f
cw_bnl3 bnl3 vss 1.5f
cw_bnu4 bnu4 vss 1.5f
cw_bnl4 bnl4 vss 1.5f

* control lines into the array
cw_cp0 cp0 vss 2f
cw_cp1 cp1 vss 2f
cw_cp2 cp2 vss 2f
cw_cp3 cp3 vss 2f
cw_cp4 cp4 vss 2f
cw_cn0 cn0 vss 2f
cw_cn1 cn1 vss 2f
cw_cn2 cn2 vss 2f
cw_cn3 cn3 vss 2f
cw_cn4 cn4 vss 2f

* attenuation match
* The fine top plates carry about 9.7 % of parasitics (amplifier switches and routing), so the
* coarse top plates get the same fraction at typical. The test-mode reading then equals the
* residue gain there.
xcatt_p topp vss cap_cmim w=5.68u l=5.68u  $ about 49 fF, sets the coarse fraction equal to the fine one
xcatt_n topn vss cap_cmim w=5.68u l=5.68u  $ about 49 fF, sets the coarse fraction equal to the fine one

.ends coarse_dac
