* fine_comparator: StrongARM with a set-reset latch

.subckt fine_comparator inp inn clk clr outp outn vdd vss

* input pair and clocked tail
xtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ wide, so the pair and not the tail sets the current at the slow corner
xinp dip inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ long for 0.1 V drive at vdd/2 at ss, wide for noise
xinn din inn tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ long for 0.1 V drive at vdd/2 at ss, wide for noise

* regenerative latch
xlna xa xb dip vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fast regeneration
xlnb xb xa din vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fast regeneration
xlpa xa xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fast regeneration
xlpb xb xa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ fast regeneration

* reset while clk is low
xrxa xa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ precharges within the low phase
xrxb xb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ precharges within the low phase
xrdip dip clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ precharges within the low phase
xrdin din clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ precharges within the low phase

* integration capacitance sets the noise
* With 4 um squares a 1 mV decision reached outp 2.32 ns after the strobe at the slow corner,
* too late for the falling edge that registers it. At 2.5 um it takes 1.63 ns, and the noise
* estimate at slow rises from 301 to 403 uV.
xcip dip vss cap_cmim w=2.5u l=2.5u  $ sets the noise and the integration time
xcin din vss cap_cmim w=2.5u l=2.5u  $ sets the noise and the integration time

* equal inverters on xa and xb, so the latch state never loads one side more
xbufa sa xa vdd vss sg13g2_inv_1  $ same load on xa and xb in either latch state
xbufb sb xb vdd vss sg13g2_inv_1  $ same load on xa and xb in either latch state

* set-reset latch, sa rises when inp > inn
* clr high forces outp low. Both sides take a three-input gate, so they stay equally fast.
xsrp outp sb outn clr vdd vss sg13g2_nor3_1  $ holds the decision while clk is low, cleared by clr
xsrn outn sa outp vss vdd vss sg13g2_nor3_1  $ holds the decision while clk is low, spare input tied low

.ends fine_comparator
