GRISA model parameters: input-referred noise of the residue amplifier and both comparators, estimates from .noise
.include @HEADER@
.include @NETLIST@
.include kit_cells.spice
.include @ROOT@/benches/common/fixture.sp
.include noise_bands.sp

* residue amplifier frozen while it integrates at code 8, as in the noise bench
* done is held low and 100 Mohm to vcm give the outputs a DC level.
vamp ainp vcm dc 0 ac 1
xamp ainp vcm aoutp aoutn vdda 0 0 0 0 vdda vcm vdda 0 residue_amp
vfreeze xamp.done 0 0
rholdp aoutp vcm 100meg
rholdn aoutn vcm 100meg
xadac aoutp aoutn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefp vrefn vdda 0 fine_dac
xacmp aoutp aoutn 0 0 acmpp acmpn vdda 0 fine_comparator

* comparators frozen in their integration
* Clock high, both integration nodes held at vdd, pair currents read out through H sources.
vcoarse cinp vcm dc 0 ac 1
xccmp cinp vcm vdda 0 coutp coutn vdda 0 coarse_comparator
vcheldp vdda xccmp.dp 0
vcheldn vdda xccmp.dn 0
hcp csp 0 vcheldp 1k
hcn csn 0 vcheldn 1k
vfine finp vcm dc 0 ac 1
xfcmp finp vcm vdda 0 foutp foutn vdda 0 fine_comparator
vfheldp vdda xfcmp.dip 0
vfheldn vdda xfcmp.din 0
hfp fsp 0 vfheldp 1k
hfn fsn 0 vfheldn 1k

.control
noise v(aoutp,aoutn) vamp dec 20 1e5 $&band_amp
noise v(csp,csn) vcoarse dec 20 1e5 $&band_coarse
noise v(fsp,fsn) vfine dec 20 1e5 $&band_fine
echo "$&noise2.inoise_total $&noise4.inoise_total $&noise6.inoise_total" > noise_totals.txt
rusage all
.endc
.end
