bort_comp delay of a pulse 40 ns after the previous one
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.param slope = {vref*(vin-vout)/55.5e-9}
.param first=10n width=27n gap=40n
.param second = {first + width + gap}

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}

* comp_en for two pulses through 1 kohm with 200 ps edges
Ven ens 0 pwl(0 0 {first} 0 {first+0.2n} {vdd} {first+width} {vdd} {first+width+0.2n} 0
+ {second} 0 {second+0.2n} {vdd} {second+width} {vdd} {second+width+0.2n} 0)
Rena ens ena 1k

Vref refs 0 {vref}
Rinna refs inna 1k

* ramp released 0.6 ns after comp_en at the run's own vin, reset as comp_en falls
Vramp rampa 0 pwl(0 0 {first+0.6n} 0 {first+width} {(width-0.6n)*slope} {first+width+0.3n} 0
+ {second+0.6n} 0 {second+width} {(width-0.6n)*slope} {second+width+0.3n} 0)
Rinpa rampa inpa 3.7k

Iba iba 0 1u
Xa inpa inna ena iba outa vdda 0 bort_comp

* latch reset gate as load
XLna la outa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLpa la outa vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(vdda) v(inpa) v(inna) v(outa) v(iba) i(Vdda)

.control
tran 5p 180n
let half = v(vdda)[0]/2

* sentinels stand if a measure fails
let tc1 = 0
let to1 = 1
let tc2 = 0
let to2 = 1
meas tran tc1 when v(inpa)=v(inna) rise=1
meas tran to1 when v(outa)=half rise=1
meas tran tc2 when v(inpa)=v(inna) rise=2
meas tran to2 when v(outa)=half rise=2
let lone = (to1 - tc1)*1e9
let next = (to2 - tc2)*1e9
let change = (to2 - tc2 - to1 + tc1)*1e12
echo "delay_lone_ns = $&lone"
echo "delay_next_ns = $&next"
echo "delay_change_ps = $&change"

* bias pin 10 ns into each pulse
meas tran bias1 find v(iba) at=20n
meas tran bias2 find v(iba) at=87n
let bias_step = (bias2 - bias1)*1e3
echo "ibias_change_mv = $&bias_step"

* supply charge of one pulse, less the bias diode
meas tran qall integ i(Vdda) from=0 to=180n
let qpulse = (-qall - 1u*180n)/2*1e12
echo "charge_pulse_pc = $&qpulse"
.endc
.end
