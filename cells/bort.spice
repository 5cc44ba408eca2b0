* bort
.subckt bort vin vout vdd vss en trig vref ibias t0 t1 t2 t3 out

Xgen vin vout vdd vss run ibias ramp icomp bort_gen
Xtrim q t0 t1 t2 t3 tr0 tr1 tr2 tr3 vdd vss bort_trim
Xramp ramp rst tr0 tr1 tr2 tr3 vdd vss bort_ramp
Xcomp ramp vref comp_en icomp trip vdd vss bort_comp
Xctl trig en vref trip q qb comp_en rst run vok vdd vss bort_ctl
Xdrv q qb vok vin vdd vss out bort_drv

* wire loads between blocks
Cramp ramp vss 3f
Cicomp icomp vss 2f
Ctrip trip vss 1f

.ends
