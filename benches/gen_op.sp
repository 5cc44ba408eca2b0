bort_gen operating point
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* generator loaded by the ramp at code 8, reset held
Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Viramp iramp ramp 0
Xramp ramp vdd 0 0 0 vdd vdd 0 bort_ramp
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second copy with its output held at 0.7 v
Ibias7 vdd ibias7 1u
Xdut7 vin vout vdd 0 en ibias7 iramp7 icomp7 bort_gen
Viramp7 iramp7 0 0.7
Xcomp7 icomp7 icomp7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear, because trapezoidal steps ring in the branch current of the stiff ramp node
.option method=gear

.control
save v(vdd) v(vout) v(ramp) i(viramp) i(viramp7) i(vin) i(vdd) i(vvout)
save v(xdut.x) v(xdut.g) v(xdut.tail) v(xdut.sn) v(xdut.s1) v(xdut.s2) v(xdut.pa) v(xdut.pm) v(xdut.qo) v(xdut.vc) v(xdut.vpc)
save v(xdut7.qo) v(xdut7.pa) v(xdut7.pm) v(icomp) i(vin)
save @m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xmc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmpac.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xmpoc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut7.xmpoc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xdut.xmldo.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xdut.xmhp1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xmswen.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 2n 6u
let n = length(time) - 1
let vdd_v = v(vdd)[n]
let ires_ua = abs(@m.xdut.xmswen.msky130_fd_pr__pfet_g5v0d10v5[id][n]) * 1e6
let iramp_ua = abs(i(viramp)[n]) * 1e6
let iramp7_ua = abs(i(viramp7)[n]) * 1e6
let mc_ms_ratio = iramp_ua / ires_ua

let m_ms = v(xdut.s1)[n] - @m.xdut.xms.msky130_fd_pr__nfet_g5v0d10v5[vdsat][n]
let m_mc = v(xdut.s2)[n] - @m.xdut.xmc.msky130_fd_pr__nfet_g5v0d10v5[vdsat][n]
let m_msc = v(xdut.x)[n] - v(xdut.s1)[n] - @m.xdut.xmsc.msky130_fd_pr__nfet_01v8[vdsat][n]
let m_mcc = v(xdut.pa)[n] - v(xdut.s2)[n] - @m.xdut.xmcc.msky130_fd_pr__nfet_01v8[vdsat][n]
let m_mpa = vdd_v - v(xdut.pm)[n] - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m_mpac = v(xdut.pm)[n] - v(xdut.pa)[n] - abs(@m.xdut.xmpac.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m_mpo = vdd_v - v(xdut.qo)[n] - abs(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m_mpoc = v(xdut.qo)[n] - v(ramp)[n] - abs(@m.xdut.xmpoc.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m_mpoc7 = v(xdut7.qo)[n] - 0.7 - abs(@m.xdut7.xmpoc.msky130_fd_pr__pfet_01v8_lvt[vdsat][n])
let m_minn = v(xdut.g)[n] - v(xdut.sn)[n] - @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[vdsat][n]
let m_mldo = vdd_v - v(xdut.g)[n] - abs(@m.xdut.xmldo.msky130_fd_pr__pfet_01v8[vdsat][n])
let m_tail = v(xdut.tail)[n] - @m.xdut.xmtail.msky130_fd_pr__nfet_g5v0d10v5[vdsat][n]
let margins = vector(12)
let margins[0] = m_ms
let margins[1] = m_mc
let margins[2] = m_msc
let margins[3] = m_mcc
let margins[4] = m_mpa
let margins[5] = m_mpac
let margins[6] = m_mpo
let margins[7] = m_mpoc
let margins[8] = m_mpoc7
let margins[9] = m_minn
let margins[10] = m_mldo
let margins[11] = m_tail
let sat_margin_mv = 1000 * vecmin(margins)
* margins: ms mc msc mcc mpa mpac mpo mpoc mpoc at 0.7 v, minn mldo tail
echo "info margins $&m_ms $&m_mc $&m_msc $&m_mcc $&m_mpa $&m_mpac $&m_mpo $&m_mpoc $&m_mpoc7 $&m_minn $&m_mldo $&m_tail"

let g_floor_mv = 1000 * (v(xdut.g)[n] - v(xdut.sn)[n] - @m.xdut.xminn.msky130_fd_pr__nfet_g5v0d10v5[vdsat][n])
let g_top_mv = 1000 * (vdd_v - v(xdut.g)[n] - abs(@m.xdut.xmldo.msky130_fd_pr__pfet_01v8[vdsat][n]))
let x_err_mv = 1000 * (v(xdut.x)[n] - v(vout)[n])
let iramp_07_err_pct = 100 * (iramp7_ua - iramp_ua) / iramp_ua
let g_v = v(xdut.g)[n]
let tail_v = v(xdut.tail)[n]
let vc_v = v(xdut.vc)[n]
let vpc_v = v(xdut.vpc)[n]
let s1_v = v(xdut.s1)[n]
let pa_v = v(xdut.pa)[n]
let icomp_v = v(icomp)[n]
let ihold_ua = abs(@m.xdut.xmhp1.msky130_fd_pr__pfet_g5v0d10v5[id][n]) * 1e6
echo "info hold pull-up $&ihold_ua ua"
echo "ires_ua = $&ires_ua"
echo "iramp_ua = $&iramp_ua"
echo "mc_ms_ratio = $&mc_ms_ratio"
echo "sat_margin_mv = $&sat_margin_mv"
echo "g_floor_mv = $&g_floor_mv"
echo "g_top_mv = $&g_top_mv"
echo "x_err_mv = $&x_err_mv"
echo "iramp_07_err_pct = $&iramp_07_err_pct"
let pm_v = v(xdut.pm)[n]
let qo_v = v(xdut.qo)[n]
echo "info nodes pm $&pm_v qo $&qo_v g $&g_v tail $&tail_v vc $&vc_v vpc $&vpc_v s1 $&s1_v pa $&pa_v icomp $&icomp_v"
.endc
.end
