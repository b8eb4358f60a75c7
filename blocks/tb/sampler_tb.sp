* sampler_tb: track settling, pedestal and hold droop of one sampler side

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* input: low extreme, high extreme, low extreme, mid-scale, one level per conversion
* The extremes sit 18 mV a side beyond the largest input that the convert bench applies
* (0.9 V differential, 0.45 V a side).
.param swing = 0.468
vsource src 0 pwl(0 {vdd/2-swing} 100n {vdd/2-swing} 100.05n {vdd/2+swing} 200n {vdd/2+swing}
+ 200.05n {vdd/2-swing} 300n {vdd/2-swing} 300.05n {vdd/2} 400n {vdd/2})
rsource src vin 50

* track 20 ns out of every 100 ns, 50 ps edges through a kit buffer
vtrack trkin 0 pulse(0 {vdd} 0 50p 50p 19.95n 100n)
xtrkbuf trk trkin vdd vss sg13g2_buf_2

xdut vin vout trk vdd vss sampler

* coarse array of one side with its top-plate routing, bottom plates on a quiet reference
xcload vout bot cap_cmim w=25.77u l=25.77u
vbot bot 0 {vdd/2}
cw_top vout vss 20f
* estimate of the top-plate wiring, comparator and amplifier gates

.control
tran 10p 400n
let vlow = v(vdd)[0] / 2 - 0.468
let vhigh = v(vdd)[0] / 2 + 0.468
let vmid = v(vdd)[0] / 2

* settling at the end of each track, measured at the buffer input's falling edge
meas tran end_high find v(vout) at=120n
meas tran end_low find v(vout) at=220n
meas tran end_mid find v(vout) at=320n
let settle_high_uv = (end_high - vhigh) * 1e6
let settle_low_uv = (end_low - vlow) * 1e6
let settle_mid_uv = (end_mid - vmid) * 1e6
echo "settle_high_uv = $&settle_high_uv"
echo "settle_low_uv = $&settle_low_uv"
echo "settle_mid_uv = $&settle_mid_uv"

* pedestal from the gate turning off, and droop over the hold
meas tran held_high find v(vout) at=121n
meas tran held_low find v(vout) at=221n
meas tran held_mid find v(vout) at=321n
meas tran late_high find v(vout) at=199.9n
meas tran late_low find v(vout) at=299.9n
meas tran late_mid find v(vout) at=399.9n
let pedestal_high_mv = (held_high - end_high) * 1e3
let pedestal_low_mv = (held_low - end_low) * 1e3
let pedestal_mid_mv = (held_mid - end_mid) * 1e3
let droop_high_uv = (late_high - held_high) * 1e6
let droop_low_uv = (late_low - held_low) * 1e6
let droop_mid_uv = (late_mid - held_mid) * 1e6
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_mid_mv = $&pedestal_mid_mv"
echo "droop_high_uv = $&droop_high_uv"
echo "droop_low_uv = $&droop_low_uv"
echo "droop_mid_uv = $&droop_mid_uv"

* settling time to 12 bits after the full-scale step down, from the track edge
let error = abs(v(vout) - vlow)
meas tran t_settle_low when error=195u fall=last from=200n to=220n
let settle_low_ns = (t_settle_low - 200n) * 1e9
echo "settle_low_ns = $&settle_low_ns"

* largest voltage across any gate oxide
let ox_sw = vecmax(max(abs(v(xdut.gate) - v(vin)), abs(v(xdut.gate) - v(vout))))
let ox_mp = vecmax(max(abs(v(xdut.ctl) - v(xdut.top)), abs(v(xdut.ctl) - v(xdut.gate))))
let ox_my = vecmax(max(abs(v(xdut.gate) - v(vdd)), abs(v(xdut.gate) - v(xdut.top))))
let ox_mxin = vecmax(max(abs(v(xdut.gate) - v(xdut.bottom)), abs(v(xdut.gate) - v(vin))))
let ox_guard = vecmax(max(abs(v(vdd) - v(xdut.gate)), abs(v(vdd) - v(xdut.guard))))
let ox_mfollow = vecmax(max(abs(v(xdut.gate) - v(xdut.ctl)), abs(v(xdut.gate) - v(xdut.bottom))))
let ox_mctlup = vecmax(max(abs(v(trk) - v(xdut.ctl)), abs(v(trk) - v(vdd))))
let ox_mstart = vecmax(max(abs(v(trk) - v(xdut.ctl)), abs(v(trk) - v(xdut.bottom))))
let ox_max = max(max(max(ox_sw, ox_mp), max(ox_my, ox_mxin)), max(max(ox_guard, ox_mfollow), max(ox_mctlup, ox_mstart)))
let gate_peak = vecmax(v(xdut.gate))
echo "ox_switch_v = $&ox_sw"
echo "ox_mp_v = $&ox_mp"
echo "ox_my_v = $&ox_my"
echo "ox_mxin_v = $&ox_mxin"
echo "ox_guard_v = $&ox_guard"
echo "ox_mfollow_v = $&ox_mfollow"
echo "ox_mctlup_v = $&ox_mctlup"
echo "ox_mstart_v = $&ox_mstart"
echo "ox_max_v = $&ox_max"
echo "gate_peak_v = $&gate_peak"

* largest drain-source voltage, for the kit's breakdown ratings
let ds_sw = vecmax(abs(v(vin) - v(vout)))
let ds_guard = vecmax(abs(v(xdut.gate) - v(xdut.guard)))
let ds_goff = vecmax(abs(v(xdut.guard)))
let ds_mp = vecmax(abs(v(xdut.gate) - v(xdut.top)))
let ds_my = vecmax(abs(v(vdd) - v(xdut.top)))
let ds_mxin = vecmax(abs(v(xdut.bottom) - v(vin)))
let ds_max = max(max(max(ds_sw, ds_guard), max(ds_goff, ds_mp)), max(ds_my, ds_mxin))
let well_peak = vecmax(v(xdut.top))
echo "ds_guard_v = $&ds_guard"
echo "ds_max_v = $&ds_max"
echo "well_peak_v = $&well_peak"
.endc
.end
