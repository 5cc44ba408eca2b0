bort_ctl and bort_drv timing
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param t0=6.5u tr=0.2n

* supplies
Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vaux vaux 0 {vdd}
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k

* enable and trigger through the pin resistance
Ven en_src 0 pwl(0 0 100n 0 {100n+tr} {vdd})
Ren en_src en 1k
Vtrig trig_src 0 pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+10n} {vdd} {t0+10n+tr} 0
+ {t0+15n} 0 {t0+15n+tr} {vdd} {t0+20n} {vdd} {t0+20n+tr} 0
+ {t0+23.5n} 0 {t0+23.5n+tr} {vdd} {t0+25.7n} {vdd} {t0+25.7n+tr} 0
+ {t0+26.5n} 0 {t0+26.5n+tr} {vdd} {t0+60n} {vdd} {t0+60n+tr} 0
+ {t0+200n} 0 {t0+200n+tr} {vdd} {t0+210n} {vdd} {t0+210n+tr} 0
+ {t0+400n} 0 {t0+400n+tr} {vdd} {t0+410n} {vdd} {t0+410n+tr} 0
+ {t0+500n} 0 {t0+500n+tr} {vdd} {t0+510n} {vdd} {t0+510n+tr} 0
+ {t0+600n} 0 {t0+600n+tr} {vdd} {t0+610n} {vdd} {t0+610n+tr} 0
+ {t0+700n} 0 {t0+700n+tr} {vdd} {t0+710n} {vdd} {t0+710n+tr} 0
+ {t0+800n} 0 {t0+800n+tr} {vdd} {t0+810n} {vdd} {t0+810n+tr} 0)
Rtrig trig_src trig 1k

* comparator output stage stand-in
Vtp tp 0 pwl(0 {vdd}
+ {t0+25n} {vdd} {t0+25n+tr} 0 {t0+28n} 0 {t0+28n+tr} {vdd}
+ {t0+225n} {vdd} {t0+225n+tr} 0 {t0+228n} 0 {t0+228n+tr} {vdd}
+ {t0+423n} {vdd} {t0+423n+tr} 0 {t0+426n} 0 {t0+426n+tr} {vdd}
+ {t0+523n} {vdd} {t0+523n+tr} 0 {t0+526n} 0 {t0+526n+tr} {vdd}
+ {t0+623n} {vdd} {t0+623n+tr} 0 {t0+626n} 0 {t0+626n+tr} {vdd}
+ {t0+723n} {vdd} {t0+723n+tr} 0 {t0+726n} 0 {t0+726n+tr} {vdd}
+ {t0+823n} {vdd} {t0+823n+tr} 0 {t0+826n} 0 {t0+826n+tr} {vdd})
XMTP trip tp vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTN trip tp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* blocks under test
Xctl trig en vref trip q qb comp_en rst run vok vdd 0 bort_ctl
Xdrv q qb vok vin vdd 0 out bort_drv

* loads: comparator enable, ramp reset switches, pre-driver
Ccomp comp_en 0 20f
Crun run 0 20f
XMR1 ramp rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 mid rst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Rramp vaux ramp 1meg
Cout out 0 200f

.tran 0.2n {t0+900n}
.save v(vdd) v(vin) v(trig) v(en) v(trip) v(q) v(qb) v(out) v(rst) v(comp_en) v(xctl.ready) v(xctl.set) i(vdd) i(vin)

.control
run
let dh = v(vdd)[0]/2
let vh = v(vin)[0]/2
let vmax = v(vin)[0]
let t0 = 6.5e-6

* first pulse
let delay_ns = 999
let q_out_rise_ns = 999
let q_out_fall_ns = 999
let trip_out_fall_ns = 999
let rst_release_ns = 999
let ready_ns = 999
let en_ready_us = 999
let set_pulse_ns = 999
let comp_en_rise_ns = 999
let comp_en_fall_ns = 999
let tda = t0 - 1n
meas tran tdel trig v(trig) val=$&dh td=$&tda rise=1 targ v(out) val=$&vh td=$&tda rise=1
meas tran tqr trig v(q) val=$&dh td=$&tda rise=1 targ v(out) val=$&vh td=$&tda rise=1
meas tran tqf trig v(q) val=$&dh td=$&tda fall=1 targ v(out) val=$&vh td=$&tda fall=1
meas tran ttf trig v(trip) val=$&dh td=$&tda rise=1 targ v(out) val=$&vh td=$&tda fall=1
meas tran trr trig v(out) val=$&vh td=$&tda rise=1 targ v(rst) val=$&dh td=$&tda fall=1
meas tran trd trig v(q) val=$&dh td=$&tda fall=1 targ v(xctl.ready) val=$&dh td=$&tda rise=1
meas tran ten trig v(en) val=$&dh rise=1 targ v(xctl.ready) val=$&dh rise=1
meas tran tset trig v(xctl.set) val=$&dh td=$&tda rise=1 targ v(xctl.set) val=$&dh td=$&tda fall=1
let set_pulse_ns = tset*1e9
meas tran tcr trig v(q) val=$&dh td=$&tda rise=1 targ v(comp_en) val=$&dh td=$&tda rise=1
meas tran tcf trig v(q) val=$&dh td=$&tda fall=1 targ v(comp_en) val=$&dh td=$&tda fall=1
let comp_en_rise_ns = tcr*1e9
let comp_en_fall_ns = tcf*1e9
let delay_ns = tdel*1e9
let q_out_rise_ns = tqr*1e9
let q_out_fall_ns = tqf*1e9
let trip_out_fall_ns = ttf*1e9
let rst_release_ns = trr*1e9
let ready_ns = trd*1e9
let en_ready_us = ten*1e6

* settled levels
let th = t0 + 20n
let tl = t0 + 180n
meas tran outh find v(out) at=$&th
meas tran outl find v(out) at=$&tl
let out_high_mv = (vmax - outh)*1e3
let out_low_mv = outl*1e3

* pulses counted from q rising edges
let qh = v(q) gt dh
let n = length(qh)
let edge = qh[1,n-1] - qh[0,n-2]
let tt = time[1,n-1]
let early = (tt gt t0 + 5n) and (tt lt t0 + 150n)
let late = (tt gt t0 + 150n) and (tt lt t0 + 900n)
let rising = edge gt 0.5
let early_pulses = mean(rising and early)*length(rising)
let late_pulses = mean(rising and late)*length(rising)

* average over five retriggers, less the charge that the load draws from vin
let ta = t0 + 395n
let tb = t0 + 895n
meas tran ivdd avg i(vdd) from=$&ta to=$&tb
meas tran ivin avg i(vin) from=$&ta to=$&tb
let ild = 5*200f*vmax/(tb - ta)
let iavg_ua = (-ivdd - ivin - ild)*1e6
let ivdd_ua = -ivdd*1e6
let ivin_ua = (-ivin - ild)*1e6

* quiet current between pulses, mostly the hold's sense load from vin
let tqa = t0 + 300n
let tqb = t0 + 390n
meas tran iqdd avg i(vdd) from=$&tqa to=$&tqb
meas tran iqin avg i(vin) from=$&tqa to=$&tqb
let iquiet_ua = (-iqdd - iqin)*1e6

echo "delay_ns = $&delay_ns"
echo "q_out_rise_ns = $&q_out_rise_ns"
echo "q_out_fall_ns = $&q_out_fall_ns"
echo "trip_out_fall_ns = $&trip_out_fall_ns"
echo "rst_release_ns = $&rst_release_ns"
echo "ready_ns = $&ready_ns"
echo "set_pulse_ns = $&set_pulse_ns"
echo "comp_en_rise_ns = $&comp_en_rise_ns"
echo "comp_en_fall_ns = $&comp_en_fall_ns"
echo "en_ready_us = $&en_ready_us"
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "early_pulses = $&early_pulses"
echo "late_pulses = $&late_pulses"
echo "iavg_ua = $&iavg_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivin_ua = $&ivin_ua"
echo "iquiet_ua = $&iquiet_ua"
.endc
.end
