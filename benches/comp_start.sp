bort_comp start-up after enable
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

* supplies, one per case
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}

* enable, through 1 kohm with 200 ps edges
Ven ens 0 pwl(0 0 2n 0 2.2n {vdd})
Rena ens ena 1k
Renb ens enb 1k
Renc ens enc 1k

* vref through 1 kohm
Vref refs 0 {vref}
Rinna refs inna 1k
Rinnb refs innb 1k
Rinnc refs innc 1k

* ramp node through the reset switch resistance
Vinpa inpas 0 {vref+0.02}
Rinpa inpas inpa 3.7k
Vinpb inpbs 0 {vref-0.02}
Rinpb inpbs inpb 3.7k
Rinpc 0 inpc 3.7k

* mirror current that the reset switch carries while the ramp is held
Iramp 0 inpc {(vin-vout)/825k}

* bias sinks
Iba iba 0 1u
Ibb ibb 0 1u
Ibc ibc 0 1u

* above, below, kick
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

.save v(vdda) v(ena) v(outa) v(outb) v(inpc) v(outc) v(xb.o) i(Vdda) i(Vddb)

.control
tran 5p 30n
let half = v(vdda)[0]/2

* sentinels stand if a measure fails
let ten = 0
let tout = 1
meas tran ten when v(ena)=half rise=1
meas tran tout when v(outa)=half rise=1
let ready = (tout - ten)*1e9
echo "ready_ns = $&ready"

meas tran outmax max v(outb) from=2n to=30n
let glitch = outmax*1e3
echo "glitch_mv = $&glitch"

meas tran hold find v(inpc) at=1.9n
meas tran kmax max v(inpc) from=2n to=30n
meas tran kmin min v(inpc) from=2n to=30n
let kick = (kmax-hold)*1e3
if hold-kmin > kmax-hold
  let kick = (hold-kmin)*1e3
end
echo "kick_mv = $&kick"

* margin of the second stage against a false trip
meas tran omin min v(xb.o) from=2n to=30n
let odip = omin*1e3
echo "o_min_below_mv = $&odip"

* supply current while off, less the bias diode
meas tran ioffa avg i(Vddb) from=0.5n to=1.9n
let ioff = -ioffa*1e9 - 1000
echo "ioff_na = $&ioff"
.endc
.end
