* bort_ramp at the code of t0 to t3 with bort_comp on it, for the model's capacitance and threshold
* bort_gen charges each ramp, so that the ramp carries its output capacitance as in the core
* included by scripts/blocks.tcl after the corner's header and netlist

Vvdd vdd 0 {vdd}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Vt0 t0 0 {t0}
Vt1 t1 0 {t1}
Vt2 t2 0 {t2}
Vt3 t3 0 {t3}
Vcen cen_src 0 pulse(0 {vdd} 10n 200p 200p 1u 2u)

* low vin
Vvinl vinl 0 {vin_lo}
Ibiasl vdd ibiasl 1u
Xgenl vinl vout vdd 0 en ibiasl rampl icompl bort_gen
Rcenl cen_src cenl 1k
Vrstl rstl_src 0 pulse({vdd} 0 {10n + lead_lo} 200p 200p 1u 2u)
Rrstl rstl_src rstl 1k
Xrampl rampl rstl t0 t1 t2 t3 vdd 0 bort_ramp
Xcompl rampl vref cenl icompl tripl vdd 0 bort_comp
Crampl rampl 0 3f
Cicompl icompl 0 2f
Ctripl tripl 0 1f
* the latch's reset gates on trip
XLpl lpl tripl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLnl lpl tripl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* high vin
Vvinh vinh 0 {vin_hi}
Ibiash vdd ibiash 1u
Xgenh vinh vout vdd 0 en ibiash ramph icomph bort_gen
Rcenh cen_src cenh 1k
Vrsth rsth_src 0 pulse({vdd} 0 {10n + lead_hi} 200p 200p 1u 2u)
Rrsth rsth_src rsth 1k
Xramph ramph rsth t0 t1 t2 t3 vdd 0 bort_ramp
Xcomph ramph vref cenh icomph triph vdd 0 bort_comp
Cramph ramph 0 3f
Cicomph icomph 0 2f
Ctriph triph 0 1f
XLph lph triph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLnh lph triph 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
