bort_gen ramp current mismatch, each device's share
.param vin=1.7 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en 0 {vdd}
Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Viramp iramp 0 0.25
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each device's threshold is moved by 1 mV in turn, and the change of the ramp current is scaled
* by the kit's mismatch sigma of that device (its coefficient over the root of w*l). Needs --schematic.
.control
op
let i0p = -i(viramp)
let x0p = v(xdut.x) - v(vout)
setplot const
let i0 = op1.i0p
let x0 = op1.x0p
let sum = 0

setplot const
let d0 = @m.xdut.xmen1n.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmen1n.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 8.665*100*(-i(viramp)/i0 - 1)
let x_mv = 8.665*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmen1n: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmen1n.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmen1p.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xdut.xmen1p.msky130_fd_pr__pfet_01v8[delvto] = $&d0 + 1m
op
let share = 10.69*100*(-i(viramp)/i0 - 1)
let x_mv = 10.69*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmen1p: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmen1p.msky130_fd_pr__pfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmls1n.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmls1n.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 8.2*100*(-i(viramp)/i0 - 1)
let x_mv = 8.2*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmls1n: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmls1n.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmls2n.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmls2n.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 8.2*100*(-i(viramp)/i0 - 1)
let x_mv = 8.2*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmls2n: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmls2n.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmls1p.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmls1p.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 13.09*100*(-i(viramp)/i0 - 1)
let x_mv = 13.09*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmls1p: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmls1p.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmls2p.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmls2p.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 13.09*100*(-i(viramp)/i0 - 1)
let x_mv = 13.09*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmls2p: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmls2p.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmhp1.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmhp1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 4.629*100*(-i(viramp)/i0 - 1)
let x_mv = 4.629*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmhp1: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmhp1.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmhp2.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmhp2.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 4.629*100*(-i(viramp)/i0 - 1)
let x_mv = 4.629*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmhp2: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmhp2.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmhn.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmhn.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 6.326*100*(-i(viramp)/i0 - 1)
let x_mv = 6.326*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmhn: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmhn.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 8.2*100*(-i(viramp)/i0 - 1)
let x_mv = 8.2*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmhs: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmhs.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmswen.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmswen.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 16.97*100*(-i(viramp)/i0 - 1)
let x_mv = 16.97*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmswen: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmswen.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmxh.msky130_fd_pr__pfet_g5v0d10v5[delvto]
alter @m.xdut.xmxh.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 26.19*100*(-i(viramp)/i0 - 1)
let x_mv = 26.19*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmxh: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmxh.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmxc.msky130_fd_pr__nfet_01v8_lvt[delvto]
alter @m.xdut.xmxc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 3.858*100*(-i(viramp)/i0 - 1)
let x_mv = 3.858*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmxc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmxc.msky130_fd_pr__nfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmib.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmib.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 2.899*100*(-i(viramp)/i0 - 1)
let x_mv = 2.899*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmib: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmib.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtgn.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmtgn.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtgn: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtgn.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtgp.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmtgp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 28.4*100*(-i(viramp)/i0 - 1)
let x_mv = 28.4*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtgp: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtgp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtgo.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmtgo.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtgo: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtgo.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtz.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmtz.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtz: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtz.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtb.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmtb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 6.326*100*(-i(viramp)/i0 - 1)
let x_mv = 6.326*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtb: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 3.348*100*(-i(viramp)/i0 - 1)
let x_mv = 3.348*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmtail: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xminp.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xminp.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 1.45*100*(-i(viramp)/i0 - 1)
let x_mv = 1.45*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xminp: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xminp.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 1.45*100*(-i(viramp)/i0 - 1)
let x_mv = 1.45*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xminn: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmlda.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xdut.xmlda.msky130_fd_pr__pfet_01v8[delvto] = $&d0 + 1m
op
let share = 2.091*100*(-i(viramp)/i0 - 1)
let x_mv = 2.091*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmlda: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmlda.msky130_fd_pr__pfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmldo.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xdut.xmldo.msky130_fd_pr__pfet_01v8[delvto] = $&d0 + 1m
op
let share = 2.091*100*(-i(viramp)/i0 - 1)
let x_mv = 2.091*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmldo: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmldo.msky130_fd_pr__pfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmghn.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmghn.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmghn: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmghn.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmghp.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmghp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 28.4*100*(-i(viramp)/i0 - 1)
let x_mv = 28.4*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmghp: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmghp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 0.9664*100*(-i(viramp)/i0 - 1)
let x_mv = 0.9664*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xms: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmc.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmc.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 0.9664*100*(-i(viramp)/i0 - 1)
let x_mv = 0.9664*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmc.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 2.373*100*(-i(viramp)/i0 - 1)
let x_mv = 2.373*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmsc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 2.373*100*(-i(viramp)/i0 - 1)
let x_mv = 2.373*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmcc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmb.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 1.933*100*(-i(viramp)/i0 - 1)
let x_mv = 1.933*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmb: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 5.192*100*(-i(viramp)/i0 - 1)
let x_mv = 5.192*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmbp: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmbp.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmbq.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmbq.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 5.192*100*(-i(viramp)/i0 - 1)
let x_mv = 5.192*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmbq: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmbq.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmbc.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmbc.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 2.472*100*(-i(viramp)/i0 - 1)
let x_mv = 2.472*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmbc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmbc.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmbo.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmbo.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 5.178*100*(-i(viramp)/i0 - 1)
let x_mv = 5.178*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmbo: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmbo.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 0.9637*100*(-i(viramp)/i0 - 1)
let x_mv = 0.9637*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmpa: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmpac.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmpac.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 3.85*100*(-i(viramp)/i0 - 1)
let x_mv = 3.85*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmpac: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmpac.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 0.9637*100*(-i(viramp)/i0 - 1)
let x_mv = 0.9637*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmpo: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmpoc.msky130_fd_pr__pfet_01v8_lvt[delvto]
alter @m.xdut.xmpoc.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0 + 1m
op
let share = 3.85*100*(-i(viramp)/i0 - 1)
let x_mv = 3.85*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmpoc: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmpoc.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmmz.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmmz.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmmz: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmmz.msky130_fd_pr__nfet_01v8[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmmb.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmmb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 6.326*100*(-i(viramp)/i0 - 1)
let x_mv = 6.326*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmmb: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmmb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmcm.msky130_fd_pr__nfet_g5v0d10v5[delvto]
alter @m.xdut.xmcm.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0 + 1m
op
let share = 2.899*100*(-i(viramp)/i0 - 1)
let x_mv = 2.899*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmcm: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmcm.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&d0

setplot const
let d0 = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[delvto]
alter @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[delvto] = $&d0 + 1m
op
let share = 13.37*100*(-i(viramp)/i0 - 1)
let x_mv = 13.37*1000*(v(xdut.x) - v(vout) - x0)
let const.sum = const.sum + share*share
echo "info xmcs: $&share % and $&x_mv mV at x for one sigma"
alter @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[delvto] = $&d0

let gen_sigma_pct = sqrt(const.sum)
echo "gen_sigma_pct = $&gen_sigma_pct"
.endc
.end
