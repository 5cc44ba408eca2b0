bort_drv hold with vdd absent
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.param tr=0.2n tfire=3u tdrop=3.05u

* threshold reference
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k

* case 1: vin rises while vdd stays at 0
Vin1 vin1 0 pwl(0 0 100n 0 1.1u {vin})
Vdd1 vdd1 0 0
Xctl1 trig1 en1 vref trip1 q1 qb1 comp_en1 rst1 run1 vok1 vdd1 0 bort_ctl
Xdrv1 q1 qb1 vok1 vin1 vdd1 0 out1 bort_drv
Rtrig1 trig1 0 1k
Ren1 en1 0 1k
XMT1N trip1 vdd1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cout1 out1 0 200f
Ccomp1 comp_en1 0 20f
Crun1 run1 0 20f

* case 2: a pulse runs and vdd falls to 0 in 1 us; the pins follow vdd
Vin2 vin2 0 {vin}
Vdd2 vdd2 0 pwl(0 {vdd} {tdrop} {vdd} {tdrop+1u} 0)
Ven2 en_src 0 pwl(0 0 100n 0 {100n+tr} {vdd} {tdrop} {vdd} {tdrop+1u} 0)
Ren2 en_src en2 1k
Vtrig2 trig_src 0 pwl(0 0 {tfire} 0 {tfire+tr} {vdd} {tfire+10n} {vdd} {tfire+10n+tr} 0)
Rtrig2 trig_src trig2 1k
Xctl2 trig2 en2 vref trip2 q2 qb2 comp_en2 rst2 run2 vok2 vdd2 0 bort_ctl
Xdrv2 q2 qb2 vok2 vin2 vdd2 0 out2 bort_drv
* comparator output held low, so the pulse only ends when vdd is gone
XMT2N trip2 vdd2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cout2 out2 0 200f
Ccomp2 comp_en2 0 20f
Crun2 run2 0 20f

.tran 1n 6u
.save v(vin2) v(vin1) v(out1) v(vdd2) v(out2) v(q2) i(vin2)

.control
run
let vmax = v(vin2)[0]
let vh = vmax/2
let out_max_mv = 999
let out_max_cold_mv = 999
let ivin_hold_ua = 999
let vdd_release_v = 999

* case 1, after vin has settled
meas tran o1max max v(out1) from=1.6u to=6u
meas tran o1peak max v(out1) from=0 to=6u
let out_max_cold_mv = o1max*1e3
let out_peak_cold_mv = o1peak*1e3

* case 2, the pulse must be high before vdd falls
meas tran o2on find v(out2) at=3.04u
let out_on_mv = (vmax - o2on)*1e3
meas tran toff when v(out2)=$&vh fall=1 td=3.04u
meas tran vrel find v(vdd2) at=toff
let vdd_release_v = vrel
meas tran o2max max v(out2) from=4.3u to=6u
let out_max_mv = o2max*1e3

* vin current with vdd present and out low
meas tran ihold avg i(vin2) from=2.4u to=2.9u
let ivin_hold_ua = -ihold*1e6

echo "out_max_mv = $&out_max_mv"
echo "out_max_cold_mv = $&out_max_cold_mv"
echo "out_peak_cold_mv = $&out_peak_cold_mv"
echo "out_on_mv = $&out_on_mv"
echo "vdd_release_v = $&vdd_release_v"
echo "ivin_hold_ua = $&ivin_hold_ua"
.endc
.end
