* behavioural pfm loop around the verilog-a view
* included by scripts/pfm.tcl after the corner's parameters and the row's vin

Vvin vin 0 {vin}
Vvref vref 0 {vref}
Vtarget target 0 {vout}

* the one-shot
Nbort vin vout vref req gate 0 bort_view
.model bort_view bort r={r} c={c} vos={vos} offset={offset} delay={delay} vlogic={vdd}
Cgate gate 0 200f

* high-side switch, behavioural, closed while gate is above vin/2
Bhalf half 0 v = v(vin)/2
Shigh vin sw gate half switch_high
.model switch_high sw vt=0 vh=0 ron=1 roff=1e9

* low-side path, behavioural: a sharp diode that stops as the coil current reaches zero
Dlow 0 sw diode_low
.model diode_low d is=1e-12 n=0.2

* coil, 7.4 uH of Q 20 at 1 MHz
.param rcoil = {2*3.14159265*1e6*7.4e-6/20}
Lcoil sw coil_mid 7.4u
Rcoil coil_mid sense {rcoil}
Vsense sense vout 0

* switch node, with a damper across the coil, so that no ringing is left when the next pulse starts
Csw sw 0 2p
Rdamp sw vout 1k

* output and load
Cout vout 0 1u
Iload vout 0 1m

* hysteretic trigger on vout, armed pulled low while vout is below the target less vh
Sarm armed_n 0 target vout switch_arm
.model switch_arm sw vt=0 vh=1m ron=1 roff=1e9
Rarm vref armed_n 10k

* request: armed or a pulse running, and not while the coil still carries the last pulse's current
* held low for the first 50 ns, so that the operating point has the switch open
Vstart start 0 pwl(0 0 50n 0 51n 1)
Bon on 0 v = 0.5*(1 + tanh((v(gate) - v(vin)/2)/0.05))
Breq req 0 v = {vdd}*v(start)*(1 - (v(armed_n)/v(vref))*(1 - v(on)))
+ * (1 - (1 - v(on))*0.5*(1 + tanh((i(vsense) - 0.1m)/0.02m)))

.ic v(vout)={vout - 2m}
