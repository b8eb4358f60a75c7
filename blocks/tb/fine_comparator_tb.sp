* fine_comparator_tb: decision time and sign for +-1 mV at vdd/2

vsup vdd 0 {vdd}
vss vss 0 0
vcm vcm_src 0 {vdd/2}

* input flips sign in the low phase of each cycle, driven like the fine DAC top plates
vdp ip_src vcm_src pwl(0 0.5m 6.2n 0.5m 6.25n -0.5m 11.2n -0.5m 11.25n 0.5m 16.2n 0.5m 16.25n -0.5m)
vdn in_src vcm_src pwl(0 -0.5m 6.2n -0.5m 6.25n 0.5m 11.2n 0.5m 11.25n -0.5m 16.2n -0.5m 16.25n 0.5m)
rsp ip_src inp 1k
rsn in_src inn 1k
ctp inp 0 0.5p
ctn inn 0 0.5p

* 200 MHz clock through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xbclk clk clk_src vdd vss sg13g2_buf_2
xdut inp inn clk vss outp outn vdd vss fine_comparator
xlp lp outp vdd vss sg13g2_inv_1
xln ln outn vdd vss sg13g2_inv_1

* frozen copy for .noise: clock high, integration nodes held at vdd, pair current read out through H sources
vnin ninp vcm_src dc 0 ac 1
xfrozen ninp vcm_src vdd vss fop fon vdd vss fine_comparator
vfp vdd xfrozen.dip 0
vfn vdd xfrozen.din 0
hsp nsp 0 vfp 1k
hsn nsn 0 vfn 1k

.option method=gear reltol=1e-4
.control
tran 5p 22.5n
let split = abs(v(xdut.xa) - v(xdut.xb))
meas tran t1 trig v(clk) val=0.5 rise=1 targ split val=0.6 rise=1
meas tran t2 trig v(clk) val=0.5 rise=2 targ split val=0.6 rise=2
meas tran t3 trig v(clk) val=0.5 rise=3 targ split val=0.6 rise=3
meas tran t4 trig v(clk) val=0.5 rise=4 targ split val=0.6 rise=4
let decide_ps = 1e12 * max(max(t1, t2), max(t3, t4))
meas tran op1 find v(outp) at=4.9n
meas tran op2 find v(outp) at=9.9n
meas tran op3 find v(outp) at=14.9n
meas tran op4 find v(outp) at=19.9n
let wrong = (op1 lt 0.5) + (op2 gt 0.5) + (op3 lt 0.5) + (op4 gt 0.5)
let dsum = v(xdut.dip) + v(xdut.din)
let level = 2 * v(vdd)[0] - 0.7
meas tran tint trig v(clk) val=0.5 rise=2 targ dsum val=$&level fall=2

* pair noise over a band of 1/(2 t_int), t_int being the time for the integration nodes to fall 0.35 V
let fmax = 0.5 / tint
noise v(nsp,nsn) vnin dec 20 1e5 $&fmax
setplot noise2
let noise_est_uv = 1e6 * inoise_total
echo "noise_est_uv = $&noise_est_uv"
setplot tran1
let tint_ps = 1e12 * tint
echo "tint_ps = $&tint_ps"
echo "decide_ps = $&decide_ps"
echo "wrong_decisions = $&wrong"
.endc
.end
