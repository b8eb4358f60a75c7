* sg13_lv gm/ID, current density and threshold against gate drive

vsup sup 0 {vdd}
vmid mid 0 {vdd/2}
vgn gn 0 0
vsgp sup gp 0

* W = 10 L at every length, diffusions 0.34 um long as the kit draws them
vdn1 mid dn1 0
xmn1 dn1 gn 0 0 sg13_lv_nmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
vdn2 mid dn2 0
xmn2 dn2 gn 0 0 sg13_lv_nmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vdn3 mid dn3 0
xmn3 dn3 gn 0 0 sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdn4 mid dn4 0
xmn4 dn4 gn 0 0 sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vdn5 mid dn5 0
xmn5 dn5 gn 0 0 sg13_lv_nmos w=50u l=5u as=17p ad=17p ps=100.68u pd=100.68u
vdn6 mid dn6 0
xmn6 dn6 gn 0 0 sg13_lv_nmos w=100u l=10u as=34p ad=34p ps=200.68u pd=200.68u
vdp1 dp1 mid 0
xmp1 dp1 gp sup sup sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
vdp2 dp2 mid 0
xmp2 dp2 gp sup sup sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
vdp3 dp3 mid 0
xmp3 dp3 gp sup sup sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdp4 dp4 mid 0
xmp4 dp4 gp sup sup sg13_lv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vdp5 dp5 mid 0
xmp5 dp5 gp sup sup sg13_lv_pmos w=50u l=5u as=17p ad=17p ps=100.68u pd=100.68u
vdp6 dp6 mid 0
xmp6 dp6 gp sup sup sg13_lv_pmos w=100u l=10u as=34p ad=34p ps=200.68u pd=200.68u

.control
op
let top = v(sup)
let half = top / 2
set top = "$&top"
set half = "$&half"

* threshold from the model's operating point, gate and drain at vdd/2
alter vgn dc = $half
alter vsgp dc = $half
op
let vtn = abs(@n.xmn1.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp1.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_1 = $&vtn"
echo "vt_pmos_1 = $&vtp"
echo "drive_nmos_1 = $&driven"
echo "drive_pmos_1 = $&drivep"
let vtn = abs(@n.xmn2.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp2.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_2 = $&vtn"
echo "vt_pmos_2 = $&vtp"
echo "drive_nmos_2 = $&driven"
echo "drive_pmos_2 = $&drivep"
let vtn = abs(@n.xmn3.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp3.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_3 = $&vtn"
echo "vt_pmos_3 = $&vtp"
echo "drive_nmos_3 = $&driven"
echo "drive_pmos_3 = $&drivep"
let vtn = abs(@n.xmn4.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp4.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_4 = $&vtn"
echo "vt_pmos_4 = $&vtp"
echo "drive_nmos_4 = $&driven"
echo "drive_pmos_4 = $&drivep"
let vtn = abs(@n.xmn5.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp5.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_5 = $&vtn"
echo "vt_pmos_5 = $&vtp"
echo "drive_nmos_5 = $&driven"
echo "drive_pmos_5 = $&drivep"
let vtn = abs(@n.xmn6.nsg13_lv_nmos[vth])
let vtp = abs(@n.xmp6.nsg13_lv_pmos[vth])
let driven = $half - vtn
let drivep = $half - vtp
echo "vt_nmos_6 = $&vtn"
echo "vt_pmos_6 = $&vtp"
echo "drive_nmos_6 = $&driven"
echo "drive_pmos_6 = $&drivep"
alter vgn dc = 0
alter vsgp dc = 0
set wr_singlescale
set wr_vecnames

* nmos sweep
dc vgn 0 $top 0.01
let gmidn1 = deriv(i(vdn1)) / i(vdn1)
let idwn1 = i(vdn1) / 1.3e-06
let gmidn2 = deriv(i(vdn2)) / i(vdn2)
let idwn2 = i(vdn2) / 5e-06
let gmidn3 = deriv(i(vdn3)) / i(vdn3)
let idwn3 = i(vdn3) / 1e-05
let gmidn4 = deriv(i(vdn4)) / i(vdn4)
let idwn4 = i(vdn4) / 2e-05
let gmidn5 = deriv(i(vdn5)) / i(vdn5)
let idwn5 = i(vdn5) / 5e-05
let gmidn6 = deriv(i(vdn6)) / i(vdn6)
let idwn6 = i(vdn6) / 0.0001
wrdata gmid_nmos.dat gmidn1 gmidn2 gmidn3 gmidn4 gmidn5 gmidn6 idwn1 idwn2 idwn3 idwn4 idwn5 idwn6

* pmos sweep, gate referred to the source at vdd
dc vsgp 0 $top 0.01
let gmidp1 = deriv(i(vdp1)) / i(vdp1)
let idwp1 = i(vdp1) / 1.3e-06
let gmidp2 = deriv(i(vdp2)) / i(vdp2)
let idwp2 = i(vdp2) / 5e-06
let gmidp3 = deriv(i(vdp3)) / i(vdp3)
let idwp3 = i(vdp3) / 1e-05
let gmidp4 = deriv(i(vdp4)) / i(vdp4)
let idwp4 = i(vdp4) / 2e-05
let gmidp5 = deriv(i(vdp5)) / i(vdp5)
let idwp5 = i(vdp5) / 5e-05
let gmidp6 = deriv(i(vdp6)) / i(vdp6)
let idwp6 = i(vdp6) / 0.0001
wrdata gmid_pmos.dat gmidp1 gmidp2 gmidp3 gmidp4 gmidp5 gmidp6 idwp1 idwp2 idwp3 idwp4 idwp5 idwp6
.endc
.end
