* residue_amp: complementary dynamic integrator with its delay line and reset switches

.subckt residue_amp inp inn outp outn amp_go rst dly0 dly1 dly2 dly3 vcm vdd vss

* enable: tails on from amp_go until done, never while rst is high
xgo_b go_b amp_go vdd vss sg13g2_inv_1
xstart start go_b rst vdd vss sg13g2_nor2_1
xdelay start done dly0 dly1 dly2 dly3 vdd vss delay_line
xdone_b done_b done vdd vss sg13g2_inv_1
xen_b en_b start done_b vdd vss sg13g2_nand2_1  $ drives the PMOS tail and output switches directly
xen en en_b vdd vss sg13g2_inv_2  $ double strength for the NMOS tail and output switches
xrst_b rst_b rst vdd vss sg13g2_inv_1
cw_en en vss 2f  $ estimate, tail gate routing
cw_en_b en_b vss 2f  $ estimate, tail gate routing

* PMOS pair
xtailp sp en_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=2.9p ad=2.9p ps=17.45u pd=17.45u  $ tail switch, wide so the pairs keep their vdd/2 drive
xpp dn inp sp sp sg13_lv_pmos w=6u l=0.5u ng=2 as=1.305p ad=1.305p ps=6.87u pd=6.87u  $ PMOS pair, L for 0.1 V drive at ss, W sets the shared current
xpn dp inn sp sp sg13_lv_pmos w=6u l=0.5u ng=2 as=1.305p ad=1.305p ps=6.87u pd=6.87u  $ PMOS pair, L for 0.1 V drive at ss, W sets the shared current

* NMOS pair
xnp dn inp sn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ NMOS pair, same L, W for gm at the shared current
xnn dp inn sn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ NMOS pair, same L, W for gm at the shared current

* common-mode pair, throttles the NMOS side to the PMOS current
xcmp sn outp tn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ long for headroom, W keeps the output common mode near vcm
xcmn sn outn tn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ long for headroom, W keeps the output common mode near vcm
xtailn tn en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ tail switch, drop small against the pair drive

* output switches, open once done rises
* With the tails off the pairs would still bridge outp and outn through their floating sources, so the
* outputs are cut from the pairs for the fine conversion.
xon_outp outp en dp vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ passes vcm, long for 0.1 V drive at ss, drop under 20 mV
xop_outp outp en_b dp vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ passes vcm, long for 0.1 V drive at ss, drop under 20 mV
xon_outn outn en dn vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ passes vcm, long for 0.1 V drive at ss, drop under 20 mV
xop_outn outn en_b dn vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ passes vcm, long for 0.1 V drive at ss, drop under 20 mV

* reset to vcm
xrn_outp outp rst vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes vcm, long for 0.1 V drive at ss, settles in the reset phase
xrp_outp outp rst_b vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ passes vcm, long for 0.1 V drive at ss
xrn_outn outn rst vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes vcm, long for 0.1 V drive at ss, settles in the reset phase
xrp_outn outn rst_b vcm vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ passes vcm, long for 0.1 V drive at ss

cw_outp outp vss 3f  $ estimate, output routing to the fine DAC
cw_outn outn vss 3f  $ estimate, output routing to the fine DAC

.ends residue_amp
