# Noise and jitter estimate

## Resistor noise in this kit's ngspice
The generator's current is set by res_high_po, so its thermal noise must reach `.noise`. The bench res_noise feeds 1 uA into one generator segment (res_high_po_0p35, l 84.4 um) and into an ideal resistor, and reads the output noise at 1 kHz, where the body capacitance has no effect. `signoff sim signoff/bort.toml res_noise --corner tt,ss_cold,ff_hot`:

| corner | kit R (kOhm) | kit, simulated (nV/√Hz) | kit, √(4kTR) (nV/√Hz) | ideal 94.4 kOhm, simulated (nV/√Hz) | ideal, √(4kTR) (nV/√Hz) |
|---|---|---|---|---|---|
| tt | 84.94 | 37.52 | 37.52 | 39.56 | 39.56 |
| ss_cold | 91.58 | 35.78 | 35.78 | 36.33 | 36.33 |
| ff_hot | 77.42 | 39.13 | 39.13 | 43.21 | 43.21 |

The kit resistor makes exactly its thermal noise in the model set that signoff loads (libs.tech/combined), where res_high_po is a resistor with a sheet-resistance model.

The same deck was also run by hand with `.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt` in place of signoff's header. That library takes res_high_po_0p35 from libs.ref, where its value is an expression of its own terminal voltage, and ngspice turns such a resistor into a behavioural source without noise. The segment then read 94.44 kOhm and an output noise of exactly zero (onoise_total 0). A hand run of the noise bench must therefore use the run.sp that signoff writes into its run folder, not the older library.

## Method
benches/noise.sp holds the generator and the comparator at their working points with ngspice's SPARSE solver, as each run log shows (KLU breaks `.noise`), and scripts/jitter.tcl turns their output noise into a spread of Ton. Both run as the bench noise, which has no row: `signoff sim signoff/bort.toml noise --corner C --at vin=1.7,3.6`. `signoff validate signoff/bort.toml` accepts the bench. `signoff run` leaves out a bench that no row uses and says so in its report, as the report of the last full run does for ctl_timing and drv_hold, so noise and res_noise add nothing to a sign-off run. The generator and the comparator are the drawn cells, simulated from their extractions.

- Ramp current. The ramp output is held at vref/2 by a source whose current is copied to a voltage, and `.noise` gives the density S(f) of that current. A current noise integrated over the pulse gives a charge of variance ∫ S(f)·|sin(πf·Ton)/(πf)|² df, taken from 1 kHz to 10 GHz with Ton = 55.5 ns·V/(VIN − VOUT). The spread of Ton is the charge's sigma over the ramp current.
- Reset. The reset switch leaves a voltage of variance kT/C on the ramp as it opens, with C taken as I·Ton/VREF. Its sigma is divided by the ramp's slope VREF/Ton.
- Comparator. A servo on inp holds the first inverter after the second stage at vdd/2. Its pole near 1e-10 Hz leaves it open from 1 kHz up. The output noise at the second stage (o) over 1 kHz to 10 GHz is referred to the input through the gain at 1 kHz and divided by the ramp's slope at vref.

The three terms are independent and are added in quadrature. sigma_gen in doc/results/noise.csv is the ramp current and the reset together.

## Figures
`make records`, which runs the noise bench at the three corners (extracted generator and comparator). The post script also prints each term apart:

| corner | vin (V) | ramp current (uA) | current (ps) | reset (ps) | comparator input (uV rms) | comparator (ps) | total (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1.7 | 0.719 | 211.5 | 35.8 | 203.7 | 45.2 | 219.3 |
| tt | 3.6 | 3.496 | 25.5 | 7.4 | 203.7 | 9.4 | 28.2 |
| ss_cold | 1.7 | 0.664 | 231.0 | 34.2 | 150.4 | 33.4 | 235.9 |
| ss_cold | 3.6 | 3.243 | 27.1 | 7.1 | 150.4 | 7.0 | 28.9 |
| ff_hot | 1.7 | 0.791 | 196.6 | 37.3 | 379.2 | 84.2 | 217.1 |
| ff_hot | 3.6 | 3.836 | 23.8 | 7.7 | 379.2 | 17.5 | 30.5 |

Read from that run's gen_noise.txt at tt and vin 1.7 V, the ramp current's density is 0.78 to 0.83 pA/√Hz from 100 kHz to 1 MHz and 0.33 to 0.36 pA/√Hz from 10 MHz to 1 GHz, above the clamp loop's bandwidth. The resistor alone gives √(4kT/R) = 0.156 pA/√Hz for its 680 kOhm, so the sink, its twin and the PMOS mirror make most of the noise. Taken alone, the band from 1 to 10 kHz gives 14.9 ps of the 211.5 ps, so the lower bound of 1 kHz hardly matters. The comparator's gain to o is 34.4 at tt and falls past about 30 MHz.

ngspice's summary by device was read from a hand run of the run.sp that signoff wrote for tt, with the noise line changed to one point at 100 kHz (`noise v(isense) Vvout dec 1 1e5 1e5 1`). That copy lost the vin override at its end and ran at the deck's default of 2.4 V. Of the noise power there, the fingers of the sink and its twin give about 58 %, the PMOS mirror 35 %, the OTA's load 4 %, the OTA's degeneration resistors 3 % and the main resistor 2.5 %. No contribution is negative, so a fully-on nfet_g5v0d10v5, whose thermal noise the kit makes negative, does not bear on the figure.

## Failures met on the way
- The first deck found the comparator's trip point with a dc sweep of inp. Near the trip nearly every point needed gmin stepping, and the sweep at tt had not ended after ten minutes. The servo finds the point in one operating point, and the whole bench now takes about 4 s a run.
- `signoff sim ... --corner tt,ss_cold,ff_hot` holds the tt-only trim rows at every corner it is given, and exits non-zero when they miss at ff_hot and ss_cold, although every run completed. scripts/records.tcl therefore checks that each run printed its line of figures, and ignores the exit status.

## Limits
ngspice has no periodic noise analysis, and its devices are silent in a transient, so these figures are an estimate from static working points. The ramp is taken at its middle, and the comparator at its trip point with its bias settled, although it is switched on 3 ns before it joins the ramp. The bias current, vref and vout are ideal sources in the bench, and the trigger's jitter and the noise of the latch and driver are not included.
