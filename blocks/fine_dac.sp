* fine_dac: 8-bit split-capacitor cap_cmim array, 128 units a side

.subckt fine_dac topp topn fp0 fp1 fp2 fp3 fp4 fp5 fp6 fn0 fn1 fn2 fn3 fn4 fn5 fn6 vrefp vrefn vdd vss

* one half-unit is the smallest MIM the rules allow (1.14 um square, 1.95 fF), so a unit is 3.9 fF

* weight 64
xfpb0 fpb0 fp0 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb0 fnb0 fn0 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu0 topp bpu0 cap_cmim w=1.14u l=1.14u m=64  $ 64 half-units
xdppu0 bpu0 fp0 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ settles its half to a quarter LSB in 2.5 ns at ss
xdnpu0 bpu0 fp0 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2.5 times narrower than the PMOS, which sees the same drive
xcpl0 topp bpl0 cap_cmim w=1.14u l=1.14u m=64  $ 64 half-units
xdppl0 bpl0 fnb0 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ settles its half to a quarter LSB in 2.5 ns at ss
xdnpl0 bpl0 fnb0 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2.5 times narrower than the PMOS, which sees the same drive
xcnu0 topn bnu0 cap_cmim w=1.14u l=1.14u m=64  $ 64 half-units
xdpnu0 bnu0 fn0 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ settles its half to a quarter LSB in 2.5 ns at ss
xdnnu0 bnu0 fn0 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2.5 times narrower than the PMOS, which sees the same drive
xcnl0 topn bnl0 cap_cmim w=1.14u l=1.14u m=64  $ 64 half-units
xdpnl0 bnl0 fpb0 vrefp vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ settles its half to a quarter LSB in 2.5 ns at ss
xdnnl0 bnl0 fpb0 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 2.5 times narrower than the PMOS, which sees the same drive

* weight 32
xfpb1 fpb1 fp1 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb1 fnb1 fn1 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu1 topp bpu1 cap_cmim w=1.14u l=1.14u m=32  $ 32 half-units
xdppu1 bpu1 fp1 vrefp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ scaled to its weight
xdnpu1 bpu1 fp1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ scaled to its weight
xcpl1 topp bpl1 cap_cmim w=1.14u l=1.14u m=32  $ 32 half-units
xdppl1 bpl1 fnb1 vrefp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ scaled to its weight
xdnpl1 bpl1 fnb1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ scaled to its weight
xcnu1 topn bnu1 cap_cmim w=1.14u l=1.14u m=32  $ 32 half-units
xdpnu1 bnu1 fn1 vrefp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ scaled to its weight
xdnnu1 bnu1 fn1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ scaled to its weight
xcnl1 topn bnl1 cap_cmim w=1.14u l=1.14u m=32  $ 32 half-units
xdpnl1 bnl1 fpb1 vrefp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ scaled to its weight
xdnnl1 bnl1 fpb1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ scaled to its weight

* weight 16
xfpb2 fpb2 fp2 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb2 fnb2 fn2 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu2 topp bpu2 cap_cmim w=1.14u l=1.14u m=16  $ 16 half-units
xdppu2 bpu2 fp2 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.3625p ad=0.3625p ps=3.08u pd=3.08u  $ scaled to its weight
xdnpu2 bpu2 fp2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ scaled to its weight
xcpl2 topp bpl2 cap_cmim w=1.14u l=1.14u m=16  $ 16 half-units
xdppl2 bpl2 fnb2 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.3625p ad=0.3625p ps=3.08u pd=3.08u  $ scaled to its weight
xdnpl2 bpl2 fnb2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ scaled to its weight
xcnu2 topn bnu2 cap_cmim w=1.14u l=1.14u m=16  $ 16 half-units
xdpnu2 bnu2 fn2 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.3625p ad=0.3625p ps=3.08u pd=3.08u  $ scaled to its weight
xdnnu2 bnu2 fn2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ scaled to its weight
xcnl2 topn bnl2 cap_cmim w=1.14u l=1.14u m=16  $ 16 half-units
xdpnl2 bnl2 fpb2 vrefp vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 as=0.3625p ad=0.3625p ps=3.08u pd=3.08u  $ scaled to its weight
xdnnl2 bnl2 fpb2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ scaled to its weight

* weight 8
xfpb3 fpb3 fp3 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb3 fnb3 fn3 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu3 topp bpu3 cap_cmim w=1.14u l=1.14u m=8  $ 8 half-units
xdppu3 bpu3 fp3 vrefp vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.1798p ad=0.1798p ps=1.82u pd=1.82u  $ scaled to its weight
xdnpu3 bpu3 fp3 vrefn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u  $ scaled to its weight
xcpl3 topp bpl3 cap_cmim w=1.14u l=1.14u m=8  $ 8 half-units
xdppl3 bpl3 fnb3 vrefp vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.1798p ad=0.1798p ps=1.82u pd=1.82u  $ scaled to its weight
xdnpl3 bpl3 fnb3 vrefn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u  $ scaled to its weight
xcnu3 topn bnu3 cap_cmim w=1.14u l=1.14u m=8  $ 8 half-units
xdpnu3 bnu3 fn3 vrefp vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.1798p ad=0.1798p ps=1.82u pd=1.82u  $ scaled to its weight
xdnnu3 bnu3 fn3 vrefn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u  $ scaled to its weight
xcnl3 topn bnl3 cap_cmim w=1.14u l=1.14u m=8  $ 8 half-units
xdpnl3 bnl3 fpb3 vrefp vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 as=0.1798p ad=0.1798p ps=1.82u pd=1.82u  $ scaled to its weight
xdnnl3 bnl3 fpb3 vrefn vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.0725p ad=0.0725p ps=1.08u pd=1.08u  $ scaled to its weight

* weight 4
xfpb4 fpb4 fp4 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb4 fnb4 fn4 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu4 topp bpu4 cap_cmim w=1.14u l=1.14u m=4  $ 4 half-units
xdppu4 bpu4 fp4 vrefp vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 as=0.0899p ad=0.0899p ps=1.2u pd=1.2u  $ scaled to its weight
xdnpu4 bpu4 fp4 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcpl4 topp bpl4 cap_cmim w=1.14u l=1.14u m=4  $ 4 half-units
xdppl4 bpl4 fnb4 vrefp vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 as=0.0899p ad=0.0899p ps=1.2u pd=1.2u  $ scaled to its weight
xdnpl4 bpl4 fnb4 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnu4 topn bnu4 cap_cmim w=1.14u l=1.14u m=4  $ 4 half-units
xdpnu4 bnu4 fn4 vrefp vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 as=0.0899p ad=0.0899p ps=1.2u pd=1.2u  $ scaled to its weight
xdnnu4 bnu4 fn4 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnl4 topn bnl4 cap_cmim w=1.14u l=1.14u m=4  $ 4 half-units
xdpnl4 bnl4 fpb4 vrefp vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 as=0.0899p ad=0.0899p ps=1.2u pd=1.2u  $ scaled to its weight
xdnnl4 bnl4 fpb4 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width

* weight 2
xfpb5 fpb5 fp5 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb5 fnb5 fn5 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu5 topp bpu5 cap_cmim w=1.14u l=1.14u m=2  $ 2 half-units
xdppu5 bpu5 fp5 vrefp vdd sg13_lv_pmos w=0.16u l=0.13u ng=1 as=0.0464p ad=0.0464p ps=0.9u pd=0.9u  $ scaled to its weight
xdnpu5 bpu5 fp5 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcpl5 topp bpl5 cap_cmim w=1.14u l=1.14u m=2  $ 2 half-units
xdppl5 bpl5 fnb5 vrefp vdd sg13_lv_pmos w=0.16u l=0.13u ng=1 as=0.0464p ad=0.0464p ps=0.9u pd=0.9u  $ scaled to its weight
xdnpl5 bpl5 fnb5 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnu5 topn bnu5 cap_cmim w=1.14u l=1.14u m=2  $ 2 half-units
xdpnu5 bnu5 fn5 vrefp vdd sg13_lv_pmos w=0.16u l=0.13u ng=1 as=0.0464p ad=0.0464p ps=0.9u pd=0.9u  $ scaled to its weight
xdnnu5 bnu5 fn5 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnl5 topn bnl5 cap_cmim w=1.14u l=1.14u m=2  $ 2 half-units
xdpnl5 bnl5 fpb5 vrefp vdd sg13_lv_pmos w=0.16u l=0.13u ng=1 as=0.0464p ad=0.0464p ps=0.9u pd=0.9u  $ scaled to its weight
xdnnl5 bnl5 fpb5 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width

* weight 1
xfpb6 fpb6 fp6 vdd vss sg13g2_inv_1  $ local complement for the n-side lower half
xfnb6 fnb6 fn6 vdd vss sg13g2_inv_1  $ local complement for the p-side lower half
xcpu6 topp bpu6 cap_cmim w=1.14u l=1.14u m=1  $ 1 half-units
xdppu6 bpu6 fp6 vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xdnpu6 bpu6 fp6 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcpl6 topp bpl6 cap_cmim w=1.14u l=1.14u m=1  $ 1 half-units
xdppl6 bpl6 fnb6 vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xdnpl6 bpl6 fnb6 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnu6 topn bnu6 cap_cmim w=1.14u l=1.14u m=1  $ 1 half-units
xdpnu6 bnu6 fn6 vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xdnnu6 bnu6 fn6 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xcnl6 topn bnl6 cap_cmim w=1.14u l=1.14u m=1  $ 1 half-units
xdpnl6 bnl6 fpb6 vrefp vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width
xdnnl6 bnl6 fpb6 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum width

* dummy unit, never switched
xcdpu topp vrefp cap_cmim w=1.14u l=1.14u  $ half-unit each, bottoms average vcm
xcdpl topp vrefn cap_cmim w=1.14u l=1.14u
xcdnu topn vrefp cap_cmim w=1.14u l=1.14u
xcdnl topn vrefn cap_cmim w=1.14u l=1.14u

cw_topp topp vss 4f  $ estimate, top-plate routing across the array
cw_topn topn vss 4f  $ estimate, top-plate routing across the array

.ends fine_dac
