* sampler: bootstrapped NMOS sampling switch, one per side

.subckt sampler vin vout trk vdd vss

* trk inverter
mtrkn trkb trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* small, it only drives mgoff
mtrkp trkb trk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the nmos for a balanced edge

* main switch
msw vout gate vin vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* about 110 ohm with the boosted gate, so 1 pF settles to 12 bits in under 2 ns; two fingers keep the vout junction small

* boost capacitor, top plate on the floating node
xcboost top bottom cap_cmim w=15u l=15u
* 340 fF, over ten times the gate node, so the gate reaches about vin + 0.93 vdd

* boost capacitor charging in hold
my vdd gate top top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* recharges xcboost within the 80 ns hold; its well sits on top, so no junction turns on in track
mx bottom late vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the floating boost pair while ctl and the gate swing at the start of track

* late release of the bottom plate
mlaten late trk vss vss sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long and narrow, so mx lets go only after the gate has risen
mlatep late trk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fast, so the bottom plate is grounded as soon as hold begins

* track path
mp gate ctl top top sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* charges the switch gate in about 0.1 ns
mxin bottom gate vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* lifts the bottom plate to vin well inside the first nanosecond of track
mstart ctl trk bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* starts mp before the gate rises; minimum size, it only moves the ctl node
mfollow ctl gate bottom vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds ctl at vin once the gate is up, because mstart alone stops at vdd - vt
mctlup ctl trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* turns mp off in hold; minimum size

* gate discharge in hold
mguard gate vdd guard vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* keeps the drain of mgoff below vdd while the gate sits near 2 V; sized with mgoff
mgoff guard trkb vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* the stack turns msw off in about 50 ps, which sets the sampling instant

* estimated wire loads
cw_gate gate vss 2f
cw_top top vss 1f

.ends sampler
