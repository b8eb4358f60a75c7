* coarse_comparator: StrongARM latch with a NAND set-reset latch

.subckt coarse_comparator inp inn clk clr outp outn vdd vss

* tail and input pair
mtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wide enough that the tail node drops to within 0.1 V of vss and leaves the pair its drive
minp dp inp tail vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 0.5 um keeps 0.19 V of drive at vdd/2 in the slow corner; 1.5 um2 gives 4.5 mV of pair offset
minn dn inn tail vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* matches minp

* cross-coupled latch, on falls when inp is higher
mlatnp on op dp vss sg13_lv_nmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 0.8 um2, so its offset divided by the pair's gain stays near 2 mV; it sits off the top plates
mlatnn op on dn vss sg13_lv_nmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches mlatnp
mlatpp on op vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* restores the winning side to vdd within 0.1 ns
mlatpn op on vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches mlatpp

* reset to vdd while clk is low
mrston on clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* recharges the output node well within the 2.5 ns low phase
mrstop op clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches mrston
mrstdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* clears the pair's drain so no decision carries into the next cycle; minimum size
mrstdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* matches mrstdp

* buffers in front of the latch
xbufn setn on vdd vss sg13g2_buf_1
xbufp setp op vdd vss sg13g2_buf_1
* The nand inputs load on and op by an amount that depends on the latch state, which
* gives several mV of hysteresis. The buffers make that load equal on both sides.

* set-reset latch, holds the decision while clk is low
* clr high forces outp low, so the latch never starts from its metastable point. The
* other side gets the same three-input gate with its spare input tied high, to keep
* both sides equally fast.
xclr_b clr_b clr vdd vss sg13g2_inv_1
xsetp outp setn outn vdd vdd vss sg13g2_nand3_1
xsetn outn setp outp clr_b vdd vss sg13g2_nand3_1

* estimated wire loads
cw_on on vss 0.5f
cw_op op vss 0.5f

.ends coarse_comparator
