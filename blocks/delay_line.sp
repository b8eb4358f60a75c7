* delay_line: current-starved inverter chain setting t_amp of the residue amplifier

.subckt delay_line start done dly0 dly1 dly2 dly3 vdd vss

* stage 1
xsw1 a1 start x1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ switch only, the starve path sets the current
xup1 a1 start vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restore edge, not timed
xsn1 x1 vdd m1 vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ series starve, NMOS pair length
xsp1 vss vss m1 m1 sg13_lv_pmos w=4.8u l=0.5u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u  $ series starve, PMOS pair length, same 3:1 width ratio as the pairs
xrail1 x1 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ rail-gated starve, sets the corner mix
xc1 a1 vss cap_cmim w=5.6u l=5.6u  $ fixed MIM load so t_amp follows the fine DAC's MIM
xcddly3 a1 sdly3 cap_cmim w=1.92u l=1.92u m=8  $ 8 trim units of minimum MIM
xtdly3 sdly3 dly3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ trim switch, scaled with its capacitor
xinv1 b1 a1 vdd vss sg13g2_inv_1  $ restores a full-swing edge for the next stage

* stage 2
xsw2 a2 b1 x2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ switch only, the starve path sets the current
xup2 a2 b1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restore edge, not timed
xsn2 x2 vdd m2 vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ series starve, NMOS pair length
xsp2 vss vss m2 m2 sg13_lv_pmos w=4.8u l=0.5u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u  $ series starve, PMOS pair length, same 3:1 width ratio as the pairs
xrail2 x2 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ rail-gated starve, sets the corner mix
xc2 a2 vss cap_cmim w=5.6u l=5.6u  $ fixed MIM load so t_amp follows the fine DAC's MIM
xcddly2 a2 sdly2 cap_cmim w=1.92u l=1.92u m=4  $ 4 trim units of minimum MIM
xtdly2 sdly2 dly2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ trim switch, scaled with its capacitor
xinv2 b2 a2 vdd vss sg13g2_inv_1  $ restores a full-swing edge for the next stage

* stage 3
xsw3 a3 b2 x3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ switch only, the starve path sets the current
xup3 a3 b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restore edge, not timed
xsn3 x3 vdd m3 vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ series starve, NMOS pair length
xsp3 vss vss m3 m3 sg13_lv_pmos w=4.8u l=0.5u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u  $ series starve, PMOS pair length, same 3:1 width ratio as the pairs
xrail3 x3 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ rail-gated starve, sets the corner mix
xc3 a3 vss cap_cmim w=5.6u l=5.6u  $ fixed MIM load so t_amp follows the fine DAC's MIM
xcddly1 a3 sdly1 cap_cmim w=1.92u l=1.92u m=2  $ 2 trim units of minimum MIM
xtdly1 sdly1 dly1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ trim switch, scaled with its capacitor
xcddly0 a3 sdly0 cap_cmim w=1.92u l=1.92u m=1  $ 1 trim units of minimum MIM
xtdly0 sdly0 dly0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ trim switch, scaled with its capacitor
xinv3 b3 a3 vdd vss sg13g2_inv_1  $ restores a full-swing edge for the next stage

* stage 4
xsw4 a4 b3 x4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ switch only, the starve path sets the current
xup4 a4 b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ restore edge, not timed
xsn4 x4 vdd m4 vss sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ series starve, NMOS pair length
xsp4 vss vss m4 m4 sg13_lv_pmos w=4.8u l=0.5u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u  $ series starve, PMOS pair length, same 3:1 width ratio as the pairs
xrail4 x4 vdd vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ rail-gated starve, sets the corner mix
xc4 a4 vss cap_cmim w=5.6u l=5.6u  $ fixed MIM load so t_amp follows the fine DAC's MIM
xinv4 b4 a4 vdd vss sg13g2_inv_1  $ restores a full-swing edge for the next stage

* output buffer
xbuf done b4 vdd vss sg13g2_buf_2  $ drives the enable logic and its wiring
cw_chain a2 vss 1f  $ estimate, routing between stages

.ends delay_line
