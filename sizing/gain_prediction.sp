* residue_amp pairs at their integrating point: tails on, drains at the level where the NMOS side sinks the PMOS current

vsup vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vid id 0 0
ep inp vcm id 0 0.5
en inn vcm id 0 -0.5

* sizes as in blocks/residue_amp.sp
xtailp_p spp 0 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=1 as=1.972p ad=1.972p ps=14.18u pd=14.18u
xtailp_n spn 0 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=1 as=1.972p ad=1.972p ps=14.18u pd=14.18u
xpp dn inp spn vdd sg13_lv_pmos w=10.7u l=0.5u ng=2 as=3.103p ad=1.551p ps=22.56u pd=11.28u
xpn dp inn spp vdd sg13_lv_pmos w=10.7u l=0.5u ng=2 as=3.103p ad=1.551p ps=22.56u pd=11.28u
xnp dn inp sn 0 sg13_lv_nmos w=2.35u l=0.5u ng=1 as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
xnn dp inn sn 0 sg13_lv_nmos w=2.35u l=0.5u ng=1 as=0.6815p ad=0.6815p ps=5.28u pd=5.28u
xtailn sn vdd tn 0 sg13_lv_nmos w=4.9u l=0.13u ng=1 as=1.421p ad=1.421p ps=10.38u pd=10.38u
xcmp tn dp 0 0 sg13_lv_nmos w=3.45u l=0.5u ng=1 as=1p ad=1p ps=7.48u pd=7.48u
xcmn tn dn 0 0 sg13_lv_nmos w=3.45u l=0.5u ng=1 as=1p ad=1p ps=7.48u pd=7.48u

* The drains sit at a common level that a high-gain loop moves until the net current into them is
* zero, as the common-mode pair would after a while of integration.
vdp dp dcm 0
vdn dn dcm 0
bcm dcm 0 v = {vdd/2} + 1e5 * (i(vdp) + i(vdn))

.control
dc vid -0.005 0.005 0.005
let idiff = i(vdp) - i(vdn)
meas dc ip find idiff at=0.005
meas dc im find idiff at=-0.005
let gm_us = 1e6 * (ip - im) / 0.01
echo "gm_us = $&gm_us"
op
let pair_current_ua = 1e6 * abs(@n.xpp.nsg13_lv_pmos[ids])
let drain_level = v(dcm)
echo "pair_current_ua = $&pair_current_ua"
echo "drain_level = $&drain_level"
.endc
.end
