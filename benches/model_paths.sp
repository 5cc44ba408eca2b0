* bort_ctl and bort_drv for the model's start and end paths, at vin_lo and vin_hi
* included by scripts/blocks.tcl after the corner's header and netlist

Vvdd vdd 0 {vdd}
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)
Vtrip trip_src 0 pulse(0 {vdd} {10n + trip_after} 200p 200p 10n 10u)

* low vin
Vvinl vinl 0 {vin_lo}
Rtrigl trig_src trigl 1k
Rtripl trip_src tripl 1k
Xctll trigl en vref tripl ql qbl comp_enl rstl runl vokl vdd 0 bort_ctl
Xdrvl ql qbl vokl vinl vdd 0 outl bort_drv
Xrampl rampl rstl 0 0 0 vdd vdd 0 bort_ramp
Iramplf 0 rampl 1u
Xcompl rampl vref comp_enl icompl tripcl vdd 0 bort_comp
Icompl icompl 0 1u
Cloadl outl 0 200f
Crampl rampl 0 3f
Cicompl icompl 0 2f
Ctripl tripl 0 1f

* high vin
Vvinh vinh 0 {vin_hi}
Rtrigh trig_src trigh 1k
Rtriph trip_src triph 1k
Xctlh trigh en vref triph qh qbh comp_enh rsth runh vokh vdd 0 bort_ctl
Xdrvh qh qbh vokh vinh vdd 0 outh bort_drv
Xramph ramph rsth 0 0 0 vdd vdd 0 bort_ramp
Iramphf 0 ramph 1u
Xcomph ramph vref comp_enh icomph tripch vdd 0 bort_comp
Icomph icomph 0 1u
Cloadh outh 0 200f
Cramph ramph 0 3f
Cicomph icomph 0 2f
Ctriph triph 0 1f

.ic v(ql)=0 v(qbl)={vdd} v(qh)=0 v(qbh)={vdd}
