* supplies
Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u

* references through the pin resistance
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k

* trim code 8
Vt0 t0_src 0 0
Vt1 t1_src 0 0
Vt2 t2_src 0 0
Vt3 t3_src 0 {vdd}
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k

Ren en_src en 1k
Rtrig trig_src trig 1k

Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort

* pre-driver load, current taken apart from the supplies
Cload out load 200f
Vload load 0 0

* the latch starts reset, so that the operating point cannot settle with out high
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
