* the Verilog-A view, driven as the ton bench drives the transistors
* included by scripts/blocks.tcl after the corner's parameters

Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k

* request held past the longest pulse
Vreq req_src 0 pulse(0 {vdd} 10n 200p 200p {hold} 10u)
Rreq req_src req 1k

Nbort vin vout vref req out 0 bort_view
.model bort_view bort r={r} c={c} vos={vos} offset={offset} delay={delay} rs={rs} vlogic={vdd}
Cload out 0 200f
