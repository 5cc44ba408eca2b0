bort_ctl supply detector threshold
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

* vdd ramped from 0 over 20 us, en tied to it, vref steady
Vdd vdd 0 pwl(0 0 20u {vdd})
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Ren vdd en 1k
Rtrig trig 0 1k
Rtrip trip 0 1k

Xctl trig en vref trip q qb comp_en rst run vok vdd 0 bort_ctl
Ccomp comp_en 0 20f
Crun run 0 0.5p
Crst rst 0 20f

.tran 2n 22u
.save v(vdd) v(vok)

.control
run
meas tran vdd_end find v(vdd) at=21u
let half = vdd_end/2
meas tran t_ok when v(vok)=$&half rise=1
meas tran vdd_ok find v(vdd) at=t_ok
echo "vok_v = $&vdd_ok"
.endc
.end
