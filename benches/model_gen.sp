* bort_gen alone for the model's resistor, swept over vin with dc
* included by scripts/blocks.tcl after the corner's header and netlist

Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Ibias vdd ibias 1u

Xgen vin vout vdd 0 en ibias iramp icomp bort_gen

* ramp held halfway to vref, with the ammeter in its place
Vramp iramp 0 {vref/2}

* comparator running, as during a pulse
Vcin cin 0 {vref/2}
Vcref cref 0 {vref}
Vcen cen 0 {vdd}
Xcomp cin cref cen icomp ctrip vdd 0 bort_comp
Cicomp icomp 0 2f
