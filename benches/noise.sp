GRISA noise: residue amplifier input-referred noise at its integrating point, an estimate from .noise
.include blocks/residue_amp.sp
.include benches/common/fixture.sp

* one amplification of a 50 mV residue at code 8, into the fine DAC and comparator
vinp inp 0 {vcm_level + 0.025}
vinn inn 0 {vcm_level - 0.025}
vrst rst 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)
vgo amp_go 0 pwl(0 0 20n 0 20.05n {vdd})
xdut inp inn outp outn amp_go rst 0 0 0 vdda vcm vdda 0 residue_amp
xdac outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdda 0 fine_dac
xcmp outp outn 0 0 cmpp cmpn vdda 0 fine_comparator

* The same amplifier frozen while it integrates: done is held low and 100 Mohm
* to vcm give its outputs a DC level, so .noise sees the pairs conducting.
vnoise ninp vcm dc 0 ac 1
xfrozen ninp vcm noutp noutn vdda 0 0 0 0 vdda vcm vdda 0 residue_amp
vfreeze xfrozen.done 0 0
rholdp noutp vcm 100meg
rholdn noutn vcm 100meg
xndac noutp noutn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdda 0 fine_dac
xncmp noutp noutn 0 0 ncmpp ncmpn vdda 0 fine_comparator

.control
tran 0.1n 45n
let vth = vdd_level/2
meas tran t_amp trig v(xdut.en) val=$&vth rise=1 targ v(xdut.en) val=$&vth fall=1
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
meas tran vout find out_diff at=44n
meas tran vin find in_diff at=44n
let gain = vout/vin

* Integrator noise over its band of 1/(2 t_amp), and the reset kT/C of the fine
* DAC, both referred to the input. Each side resets its own 0.5 pF (128 units of
* 3.9 fF), so the differential reset noise is sqrt(2 kT/C) of one side. It is
* taken at 85 C at every corner, which only errs high.
let band = 0.5/t_amp
let side_cap = 0.5e-12
let reset_noise_uv = 1e6*sqrt(2*1.380649e-23*358.15/side_cap)/gain
noise v(noutp,noutn) vnoise dec 20 1e5 $&band
setplot noise2
let amp_noise_uv = 1e6*inoise_total
let noise_est_uv = sqrt(amp_noise_uv^2 + tran1.reset_noise_uv^2)
echo "amp_noise_uv = $&amp_noise_uv"
echo "reset_noise_uv = $&tran1.reset_noise_uv"
echo "noise_est_uv = $&noise_est_uv"
.endc
.end
