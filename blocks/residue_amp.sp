* residue_amp: complementary dynamic integrator with its delay line and reset switches

.subckt residue_amp inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd vss

* control
* The switches close on start and the tails follow two inverters later on go, so the
* channel charge of the pairs is drawn through closed switches. At the end the tails open
* on done and the switches two inverters later.
xgo_b go_b amp_go vdd vss sg13g2_inv_1
xstart start go_b rst vdd vss sg13g2_nor2_1
xgo1 go1 start vdd vss sg13g2_inv_1
xgo go go1 vdd vss sg13g2_inv_1
xdone_b done_b done vdd vss sg13g2_inv_1
xen_b en_b go done_b vdd vss sg13g2_nand2_2  $ drives both PMOS tails
xen en en_b vdd vss sg13g2_inv_2  $ drives the NMOS tail
xhold1 hold1 done_b vdd vss sg13g2_inv_1
xhold hold hold1 vdd vss sg13g2_inv_1
xsw_b sw_b start hold vdd vss sg13g2_nand2_2  $ drives the PMOS switch and equaliser gates
xsw sw sw_b vdd vss sg13g2_inv_2  $ drives the NMOS switch and equaliser gates
xrst_b rst_b rst vdd vss sg13g2_inv_2  $ drives the PMOS reset gates
xclamp_b clamp_b start done rst vdd vss sg13g2_a21oi_1  $ sources clamped from done to the end of rst
xclamp clamp clamp_b vdd vss sg13g2_inv_2

* trim holds
* An unselected trim unit's bottom node is held at vdd while go is low, when the stage node is
* precharged to vdd too, so the unit starts every amplification empty. Left floating, the node
* leaked below vss during a long reset and made the first t_amp after it 3.2 % long.
xrelease0 release0 dly0 go vdd vss sg13g2_or2_1
xrelease1 release1 dly1 go vdd vss sg13g2_or2_1
xrelease2 release2 dly2 go vdd vss sg13g2_or2_1
xrelease3 release3 dly3 go vdd vss sg13g2_or2_1

* PMOS half-pairs
* Each PMOS has its own tail, so the pair stays pseudo-differential while the tails open.
xtailp_p spp en_b vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=1 as=1.972p ad=1.972p ps=14.18u pd=14.18u  $ tail switch, full vdd on its gate, wide against the pair
xtailp_n spn en_b vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=1 as=1.972p ad=1.972p ps=14.18u pd=14.18u  $ tail switch, full vdd on its gate, wide against the pair
xpp dn inp spn vdd sg13_lv_pmos w=10.7u l=0.5u ng=2 as=3.103p ad=1.551p ps=22.56u pd=11.28u  $ L for 0.1 V drive at vdd/2 at ss, W sets the shared current and the gain
xpn dp inn spp vdd sg13_lv_pmos w=10.7u l=0.5u ng=2 as=3.103p ad=1.551p ps=22.56u pd=11.28u  $ L for 0.1 V drive at vdd/2 at ss, W sets the shared current and the gain
xdum_p spp vdd spn vdd sg13_lv_pmos w=5.35u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0  $ off dummies between the halves' source groups, a finger wide; diffusions counted in the pair
xdum_s spp vdd spp vdd sg13_lv_pmos w=2.675u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0  $ off dummy between the two groups of xpn, a finger wide

* NMOS pair and common-mode pair
* The common-mode pair senses the drains, so the stop moves only its drain and not the outputs.
xnp dn inp sn vss sg13_lv_nmos w=2.35u l=0.5u ng=1 as=0.6815p ad=0.6815p ps=5.28u pd=5.28u  $ L as the PMOS pair, W sets the balance of the two chords
xnn dp inn sn vss sg13_lv_nmos w=2.35u l=0.5u ng=1 as=0.6815p ad=0.6815p ps=5.28u pd=5.28u  $ L as the PMOS pair, W sets the balance of the two chords
xtailn sn en tn vss sg13_lv_nmos w=4.9u l=0.13u ng=1 as=1.421p ad=1.421p ps=10.38u pd=10.38u  $ tail switch, full vdd on its gate, wide against the pair
xcmp tn dp vss vss sg13_lv_nmos w=3.45u l=0.5u ng=1 as=1p ad=1p ps=7.48u pd=7.48u  $ sinks the PMOS current with the drains near vcm
xcmn tn dn vss vss sg13_lv_nmos w=3.45u l=0.5u ng=1 as=1p ad=1p ps=7.48u pd=7.48u  $ sinks the PMOS current with the drains near vcm

* drain switches
xswn_p dp sw outp vss sg13_lv_nmos w=7u l=0.5u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ L for 0.1 V drive at ss, W for under 30 mV of drop at +-100 mV
xswp_p dp sw_b outp vdd sg13_lv_pmos w=14u l=0.5u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u  $ L for 0.1 V drive at ss, W for under 30 mV of drop at +-100 mV
xswn_n dn sw outn vss sg13_lv_nmos w=7u l=0.5u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ L for 0.1 V drive at ss, W for under 30 mV of drop at +-100 mV
xswp_n dn sw_b outn vdd sg13_lv_pmos w=14u l=0.5u ng=1 as=4.06p ad=4.06p ps=28.58u pd=28.58u  $ L for 0.1 V drive at ss, W for under 30 mV of drop at +-100 mV

* drains and PMOS sources joined while the switches are open
* Floating apart through tracking, they would keep a charge that depends on the last input.
xeqd_n dp sw_b dn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ L for 0.1 V drive at ss, not timed
xeqd_p dp sw dn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ L for 0.1 V drive at ss, not timed
xeqs_n spp sw_b spn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ L for 0.1 V drive at ss, not timed
xeqs_p spp sw spn vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ L for 0.1 V drive at ss, not timed

* reset to vcm in cycle 19, source clamps from done to the end of cycle 19
xeq outp rst outn vss sg13_lv_nmos w=12u l=0.5u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u  $ takes the output difference to a few uV within the 5 ns at ss
xrn_outp outp rst vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ sets the output common mode, L for 0.1 V drive at ss
xrp_outp outp rst_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ sets the output common mode, L for 0.1 V drive at ss
xrn_outn outn rst vcm vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ sets the output common mode, L for 0.1 V drive at ss
xrp_outn outn rst_b vcm vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ sets the output common mode, L for 0.1 V drive at ss
xr_dp dp rst vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small node, L for 0.1 V drive at ss
xr_dn dn rst vcm vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small node, L for 0.1 V drive at ss
xr_spp spp clamp vcm vss sg13_lv_nmos w=3u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ takes the source off vdd as the tail opens
xr_spn spn clamp vcm vss sg13_lv_nmos w=3u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ takes the source off vdd as the tail opens
xr_sn sn clamp vcm vss sg13_lv_nmos w=3u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ takes the source off vss as the tail opens


* delay line
* Four starved falling stages. Each stage node discharges through a rail-gated NMOS and a
* PMOS whose gate is on vss and whose well is on the node; the PMOS sees vdd/2 at the
* inverter threshold, as the PMOS pair does, and the NMOS keeps the slow corner inside the window.
* An off trim unit still loads its stage node through the parasitics of its floating bottom
* node, 9 to 11 fF whether the node carries one unit or two, so a unit of dly0 to dly2 weighs
* less than one of the two units of dly3. Those units are 2.60 um against 2.47 um, which makes
* the step from code 7 to 8 about as large as its neighbours on the extracted core.

* stage 1
xpre1 a1 go vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restores the node, not timed
xsw1 x1 go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch only, drop small against the starving devices
xrail1 a1 vdd x1 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ rail-gated starve, pair length, widened so heat and the skewed processes move the line as they move the pairs
xpdn1 x1 vss a1 a1 sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ starve with its gate on vss, pair length, narrowed against the rail-gated NMOS
xc1 a1 vss cap_cmim w=6.42u l=6.42u  $ fixed MIM, so t_amp follows the fine DAC's MIM; sized with the drawn wiring on the node (about 16 fF) and the trim holds, so codes 1 to 14 cover the operating range on the extracted core
xc1_3a a1 t1_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xc1_3b a1 t1_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xt1_3 t1_3 dly3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ trim switch, scaled with its units
xh1_3 t1_3 release3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc1_2a a1 t1_2 cap_cmim w=2.60u l=2.60u  $ trim unit of dly2, larger than a dly3 unit (see above)
xt1_2 t1_2 dly2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh1_2 t1_2 release2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc1_1a a1 t1_1 cap_cmim w=2.60u l=2.60u  $ trim unit of dly1, larger than a dly3 unit (see above)
xt1_1 t1_1 dly1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh1_1 t1_1 release1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xinv1 b1 a1 vdd vss sg13g2_inv_1

* stage 2
xpre2 a2 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restores the node, not timed
xsw2 x2 b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch only, drop small against the starving devices
xrail2 a2 vdd x2 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ rail-gated starve, pair length, widened so heat and the skewed processes move the line as they move the pairs
xpdn2 x2 vss a2 a2 sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ starve with its gate on vss, pair length, narrowed against the rail-gated NMOS
xc2 a2 vss cap_cmim w=6.42u l=6.42u  $ fixed MIM, so t_amp follows the fine DAC's MIM; sized with the drawn wiring on the node (about 16 fF) and the trim holds, so codes 1 to 14 cover the operating range on the extracted core
xc2_3a a2 t2_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xc2_3b a2 t2_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xt2_3 t2_3 dly3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ trim switch, scaled with its units
xh2_3 t2_3 release3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc2_2a a2 t2_2 cap_cmim w=2.60u l=2.60u  $ trim unit of dly2, larger than a dly3 unit (see above)
xt2_2 t2_2 dly2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh2_2 t2_2 release2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc2_0a a2 t2_0 cap_cmim w=2.60u l=2.60u  $ trim unit of dly0, larger than a dly3 unit (see above)
xt2_0 t2_0 dly0 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh2_0 t2_0 release0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xinv2 b2 a2 vdd vss sg13g2_inv_1

* stage 3
xpre3 a3 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restores the node, not timed
xsw3 x3 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch only, drop small against the starving devices
xrail3 a3 vdd x3 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ rail-gated starve, pair length, widened so heat and the skewed processes move the line as they move the pairs
xpdn3 x3 vss a3 a3 sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ starve with its gate on vss, pair length, narrowed against the rail-gated NMOS
xc3 a3 vss cap_cmim w=6.42u l=6.42u  $ fixed MIM, so t_amp follows the fine DAC's MIM; sized with the drawn wiring on the node (about 16 fF) and the trim holds, so codes 1 to 14 cover the operating range on the extracted core
xc3_3a a3 t3_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xc3_3b a3 t3_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xt3_3 t3_3 dly3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ trim switch, scaled with its units
xh3_3 t3_3 release3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc3_2a a3 t3_2 cap_cmim w=2.60u l=2.60u  $ trim unit of dly2, larger than a dly3 unit (see above)
xt3_2 t3_2 dly2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh3_2 t3_2 release2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc3_1a a3 t3_1 cap_cmim w=2.60u l=2.60u  $ trim unit of dly1, larger than a dly3 unit (see above)
xt3_1 t3_1 dly1 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh3_1 t3_1 release1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xinv3 b3 a3 vdd vss sg13g2_inv_1

* stage 4
xpre4 a4 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restores the node, not timed
xsw4 x4 b3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ switch only, drop small against the starving devices
xrail4 a4 vdd x4 vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ rail-gated starve, pair length, widened so heat and the skewed processes move the line as they move the pairs
xpdn4 x4 vss a4 a4 sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ starve with its gate on vss, pair length, narrowed against the rail-gated NMOS
xc4 a4 vss cap_cmim w=6.42u l=6.42u  $ fixed MIM, so t_amp follows the fine DAC's MIM; sized with the drawn wiring on the node (about 16 fF) and the trim holds, so codes 1 to 14 cover the operating range on the extracted core
xc4_3a a4 t4_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xc4_3b a4 t4_3 cap_cmim w=2.47u l=2.47u  $ trim unit of dly3
xt4_3 t4_3 dly3 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ trim switch, scaled with its units
xh4_3 t4_3 release3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xc4_2a a4 t4_2 cap_cmim w=2.60u l=2.60u  $ trim unit of dly2, larger than a dly3 unit (see above)
xt4_2 t4_2 dly2 vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ trim switch, scaled with its units
xh4_2 t4_2 release2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum size, restores the node within the 50 ns that go is low
xinv4 b4 a4 vdd vss sg13g2_inv_1
xdone done b4 vdd vss sg13g2_buf_2  $ drives the enable logic

.ends residue_amp
