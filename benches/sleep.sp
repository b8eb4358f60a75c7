GRISA sleep: current with enable low and the clock running, routed sequencer
.include benches/common/top_gates.sp
.include benches/common/fixture.sp
.include benches/common/channel.sp

* Enable stays low from the start, so the sequencer is held in reset and rst_amp
* clears both comparators' latches; no conversion runs first.
.param vin_start = 0.6

.control
save i(vvdda) i(vvddd) i(vcm_src) i(vrefp_src) i(vrefn_src)
alter @ven[pwl] = [ 0 0 1n 0 ]
tran 0.5n 70n

* Each source's mean current over the last 10 clock cycles, added in magnitude so
* that a reference that sinks current still counts
meas tran idda avg i(vvdda) from=20n to=70n
meas tran iddd avg i(vvddd) from=20n to=70n
meas tran icm avg i(vcm_src) from=20n to=70n
meas tran irefp avg i(vrefp_src) from=20n to=70n
meas tran irefn avg i(vrefn_src) from=20n to=70n
let idle_ua = (abs(idda) + abs(iddd) + abs(icm) + abs(irefp) + abs(irefn))*1e6
echo "idle_ua = $&idle_ua"
.endc
.end
