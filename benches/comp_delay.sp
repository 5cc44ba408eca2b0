bort_comp delay on the ramp
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

* supplies, one per case
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}

* enable 20 ns ahead of the ramp
Ven ens 0 pwl(0 0 2n 0 2.2n {vdd})
Rena ens ena 1k
Renb ens enb 1k
Renc ens enc 1k

* vref through 1 kohm
Vref refs 0 {vref}
Rinna refs inna 1k
Rinnb refs innb 1k
Rinnc refs innc 1k

* ramps from 0 V at 22 and 4.5 mV/ns, held at 0.65 V
* each ramp reaches the cell through the reset switch resistance, with an ammeter for the gate charge
Vrampa rampa 0 pwl(0 0 22n 0 {22n+0.65/22e6} 0.65)
Rinpa rampa inpam 3.7k
Vqa inpam inpa 0
Vrampb rampb 0 pwl(0 0 22n 0 {22n+0.65/4.5e6} 0.65)
Rinpb rampb inpb 3.7k

* third ramp at the run's own vin, vref over ton
.param slope = {vref*(vin-vout)/55.5e-9}
Vrampc rampc 0 pwl(0 0 22n 0 {22n+0.65/slope} 0.65)
Rinpc rampc inpc 3.7k

* bias sinks
Iba iba 0 1u
Ibb ibb 0 1u
Ibc ibc 0 1u

* fast, slow, own vin
Xa inpa inna ena iba outa vdda 0 bort_comp
Xb inpb innb enb ibb outb vddb 0 bort_comp
Xc inpc innc enc ibc outc vddc 0 bort_comp

* latch reset gate as load
XLna la outa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLpa la outa vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLnb lb outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLpb lb outb vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLnc lc outc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLpc lc outc vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(vdda) v(inpa) v(inna) v(outa) v(inpb) v(innb) v(outb) v(inpc) v(innc) v(outc) i(Vdda) i(Vqa)

.control
tran 5p 200n
let half = v(vdda)[0]/2

* sentinels stand if a measure fails
let tca = 0
let toa = 1
let tcb = 0
let tob = 1
let tcc = 0
let toc = 1
meas tran tca when v(inpa)=v(inna) cross=1 from=22n
meas tran toa when v(outa)=half rise=1 from=22n
let dfast = (toa - tca)*1e9
echo "delay_fast_ns = $&dfast"
meas tran tcb when v(inpb)=v(innb) cross=1 from=22n
meas tran tob when v(outb)=half rise=1 from=22n
let dslow = (tob - tcb)*1e9
echo "delay_slow_ns = $&dslow"
meas tran tcc when v(inpc)=v(innc) cross=1 from=22n
meas tran toc when v(outc)=half rise=1 from=22n
let dvin = (toc - tcc)*1e9
echo "delay_vin_ns = $&dvin"

* on current from en to the decision, less the bias diode
let tend = toa + 1n
meas tran iavg avg i(Vdda) from=2.2n to=tend
let ion = -iavg*1e6 - 1
echo "icomp_on_ua = $&ion"
meas tran ipk min i(Vdda) from=2.2n to=tend
let ipeak = -ipk*1e6
echo "icomp_peak_ua = $&ipeak"

* gate charge between 0.4 and 0.5 V on the fast ramp
let t4 = 0
let t5 = 1
meas tran t4 when v(inpa)=0.4 rise=1 from=22n
meas tran t5 when v(inpa)=0.5 rise=1 from=22n
meas tran qin integ i(Vqa) from=t4 to=t5
let cin = qin/0.1*1e15
echo "cin_ff = $&cin"
.endc
.end
