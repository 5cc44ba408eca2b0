res_high_po thermal noise against 4kT/R
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

* one generator segment of the kit resistor, and an ideal resistor near its value, fed from vdd
Vdd vdd 0 {vdd}
Ikit vdd a dc 1u ac 1
Xkit a 0 0 sky130_fd_pr__res_high_po_0p35 l=84.4
Iref vdd b dc 1u ac 1
Rref b 0 94.4k

Btemp tc 0 v=temper

.control
op
setplot const
let kit_r = op1.v(a)/1u
let ref_r = op1.v(b)/1u
let tk = op1.v(tc) + 273.15
let kit_r_kohm = kit_r/1e3
echo "kit_r_kohm = $&kit_r_kohm"

* 4kTR at 1 khz, where the body capacitance has no effect
noise v(a) Ikit dec 10 1k 10meg
noise v(b) Iref dec 10 1k 10meg
setplot const
let kit_nv = noise1.onoise_spectrum[0]*1e9
let ref_nv = noise3.onoise_spectrum[0]*1e9
let kit_ideal_nv = sqrt(4*1.380649e-23*tk*kit_r)*1e9
let ref_ideal_nv = sqrt(4*1.380649e-23*tk*ref_r)*1e9
echo "kit_noise_nv = $&kit_nv"
echo "kit_4ktr_nv = $&kit_ideal_nv"
echo "ref_noise_nv = $&ref_nv"
echo "ref_4ktr_nv = $&ref_ideal_nv"
.endc
.end
