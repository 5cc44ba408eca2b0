# BORT

BORT is the adaptive on-time one-shot of a light-load PFM buck on SKY130. Each rising edge on `trig` fires one high-side gate pulse on `out`, from `vin` to ground, whose width holds the inductor peak near 7.5 mA with a 7.4 uH coil. A current I = (VIN − VOUT)/R charges a capacitor C from zero, and the pulse ends when the ramp crosses VREF, so Ton = R·C·VREF/(VIN − VOUT) and Ton·(VIN − VOUT) = 55.5 ns·V (23.1 ns at 3.6 V, 46.3 ns at 2.4 V, 111 ns at 1.7 V).

The resistor runs from `vin` to a node x that a five-transistor OTA clamps to `vout` through an NMOS sink, so the resistor current is (VIN − VOUT)/R with no subtraction. A twin of the sink, cascoded on the same bias, copies the current into a wide-swing PMOS mirror that charges the ramp. The ramp is a MIM array with a 4-bit trim behind a series poly resistor of 18.4 kOhm (its four legs alone at tt, an operating point of the schematic), released by an NMOS reset switch on a tap of that resistor. Nearly half of the ramp is not MIM (the comparator's input, the mirror's output, the wiring), so each trim step carries the same mix: a chain of four MIM units behind a switch, with an lvt gate on the switched node, and its share of the ramp holds over the capacitor and transistor corners. The comparator sees the array voltage plus the resistor's drop, so it trips about R·C early, which cancels the fixed delay of the comparator, latch and driver and keeps Ton·(VIN − VOUT) flat over vin. A continuous-time comparator, biased only while a pulse runs and joined to the ramp once its turn-on has settled, resets a latch, and a thick-oxide level shifter and output stage drive the load. The enable and a supply detector, which also requires vref to be present, are taken once, by a run latch that starts the generator, releases the latch and times the hold-off, so a trigger is taken only after the generator has settled with vdd in its range.

## Block diagram

```
 vin ── SWEN ── R ── x ── MSC ── MS ── vss          (MSC and MCC on one cascode bias)
                     │
 vout ── OTA(−)      │
         OTA(+) ─────┘
         OTA out ── g ── MS, MC; Miller C and nulling R to x

 vdd ── PMOS cascoded 1:1 mirror ── MCC ── MC ── vss
              └── ramp ──┬── series R ── cap ── MIM base and trim chains ── bort_trim latches (held while q) ── t[3:0]
                         │       └── tap ── reset switch (rst)
 vref ── comparator(−)   │
         comparator(+) ──┘── trip       (pair joined to the ramp 3 ns after comp_en)

 en, vok (vdd/3 against vref, vref present) ── run latch ── run: generator enable, latch reset, 2 us hold-off
 trig ── arm and set (gated by ready) ──┐
 trip or not run ────────────────────── SR latch ── q ── level shifter ── out (200 fF, vin to 0)
                                           └── comp_en at q, rst released as out rises
```

## Cells

| cell | file | contents |
|---|---|---|
| bort_gen | cells/bort_gen.spice, layout/bort_gen.tcl | SWEN and its enable shifter with a vdd-absent hold, x hold switch and x clamp, resistor, OTA, sink and twin with cascodes and the cascode kick at enable, compensation, ramp mirror, bias |
| bort_ramp | cells/bort_ramp.spice (written by cells/bort_ramp_netlist.tcl), layout/bort_ramp.tcl | series resistor against the end-path delay, six base units, a centring chain of four units in series, fifteen trim cells (a switch from the array's node, an lvt gate and a chain of four units with their keepers), reset switch on the resistor's tap |
| bort_comp | cells/bort_comp.spice, layout/bort_comp.tcl | lvt PMOS preamplifier with diode loads and its tail and load boost grounded while off, input held at ground until a bias-timed connect, a boost on one load before it, self-biased second stage, static NOR output held low while off; the bias pin's track lies between the pmos row and vdd |
| bort_ctl | cells/bort_ctl.spice | supply detector and vref presence, run latch, arm and set gating, reset-dominant latch, comp_en and rst drivers, ready hold-off, 2 us enable hold |
| bort_drv | cells/bort_drv.spice | thick-oxide level shifter, output buffer, hold that keeps out low while vdd is absent, lost or below its range |
| bort_trim | rtl/bort_trim.sv, flow/ | four latches that pass the trim code to the ramp while no pulse runs and hold it during a pulse, routed from sky130_fd_sc_hd cells by the stock OpenROAD flow (`make flow` writes build/flow/bort_trim.spice) |
| bort | cells/bort.spice | top cell, with estimated wire loads between the blocks |

bort_gen, bort_ramp and bort_comp form the drawn core. Each Magic script places the kit's own device generators (matched devices in common centroid with dummies, the resistor's segments in one row between dummies, the MIM units between dummy rows and columns, shielded row from row) and joins them with explicit wires. `make layout` writes `build/layout/CELL.gds`, and the benches simulate the cells' extractions. bort_ctl and bort_drv stay schematic.

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vin | supply | 1.7 to 3.6 V | battery rail |
| vout | input | 1.2 V | buck output, the clamp's reference |
| vdd | supply | 1.62 to 1.98 V | core supply |
| vss | ground | 0 V | |
| en | input | vdd | enable, active high; may be tied to vdd |
| trig | input | vdd | a rising edge fires one pulse; it must stay high at least 2 ns |
| vref | input | 0.5 V | ramp threshold and the supply detector's reference; the one-shot is held off while it is under about 0.39 V (0.33 to 0.45 V over the corners) |
| ibias | input | 1 uA | sunk by the cell from a source on vdd |
| t0 to t3 | input | vdd | trim code, binary, mid code 8 |
| out | output | vin | gate drive into 200 fF |

Triggers are ignored until vdd has passed about 1.45 V and vref about 0.39 V (the supply detector, 1.38 to 1.49 V over mismatch at tt), then for a hold-off after en rises while the generator settles, and for a few nanoseconds after each pulse ends. The hold-off is 1.8 to 2.4 us at tt, ss_cold and ff_hot. It is longer with slow transistors when hot at low vdd, and shorter after an en low of a few nanoseconds. Any en low restarts it. A trigger that arrives while it is ignored is dropped, never held. While vdd is absent, or falls below about 1.4 V, or vref is absent, the output is held low from vin. A vref that rises in proportion with vdd gives no measure of vdd, so with such a reference the one-shot can start at a vdd as low as 1.0 V at ff_hot, or 0.81 V at 85 C with a final vdd of 1.62 V, and its first pulse can then last over 1 us (case_powerup_vref and case_powerup_vref_hot, on the pending list).

## Supply current

Each block's share at tt and vin 3.6 V, from `signoff sim signoff/bort.toml budget --corner tt --at vin=3.6` on commit 7f7e01f (extracted core, bort_ctl and bort_drv as schematics). The bench places the blocks as the top cell does, each on its own ammeters. Idle is en high with no trigger, and the average is over four triggers 100 ns apart with the load's own charge (7.29 uA) taken out, as the rows iidle and iavg take them.

| block | supply | idle, uA | average, uA | what draws it |
|---|---|---|---|---|
| bort_gen | vdd | 10.30 | 10.30 | the ramp mirror's input and output legs, each at the resistor current (4.0 uA at vin 3.6 V), its cascode bias legs and the OTA's tail |
| bort_gen | vin | 4.01 | 4.01 | the resistor current, (VIN − VOUT)/R |
| ibias pin | vdd | 1.00 | 1.00 | the bias current, sunk by bort_gen |
| bort_comp | vdd | 1.00 | 16.34 | idle, the bias diode; with pulses, the preamplifier's tail, the second stage while the ramp is below vref, and the charge of its switched nodes |
| bort_ctl | vdd | 2.24 | 5.38 | idle, the supply detector and the vref presence detector; with pulses, the latch, comp_en, rst and the hold-off nodes |
| bort_drv | vin | 0.12 | 1.89 | idle, the hold's sense load; with pulses, the shifter's contention and the buffers' crowbar |
| bort_trim | vdd | 0.00 | 0.61 | the clock tree on q |
| bort_ramp | vdd | 0.00 | 0.00 | |
| total | | 18.67 | 39.51 | |

The standing branches are the technique's own. The resistor current and its two copies in the mirror are about 12 uA at vin 3.6 V, and the mirror's output flows on into the closed reset switch between pulses, because switching it off would make each pulse depend on the time since the last one. The split inside bort_gen was not measured. The comparator takes 16.3 of the 39.5 uA, so the margin row review_iavg_margin (34 uA) is on the pending list until its second stage draws less while the ramp is below vref. iavg itself (at most 40 uA) keeps 0.49 uA: grounding the comparator's tail while off cost 0.43 uA, and the recentring of the ramp and the generator that followed (see the note on a pulse soon after another) another 0.43 uA. Grounding its load boost while off, with the cell redrawn around it, took 0.24 uA off.

## Results

Every figure below is from the run of `bash .ci/run` on a fresh clone of commit a23308b (the comparator with its tail and load boost grounded while off), with 8 cores and an empty HOME (26 min 49 s), read from its `build/signoff/bort/spec/values.csv` by `scripts/results.tcl`. The netlist column is signoff's own word. It prints "schematic" whenever any block of a bench is schematic, and bort_ctl and bort_drv always are, so the whole-circuit rows, Ton among them, read "schematic" although they simulate the extracted bort_gen, bort_ramp and bort_comp. It prints "configured" for the benches that hold drawn cells alone, which simulate their extractions, and for the logic and flow benches, whose figures come from the Icarus bench of the RTL with the routed netlist in ngspice (logic_bench, logic_reset) and from the OpenROAD flow's routed design (flow_*). model_agree and review_model_ton come from the Verilog-A view: model_agree sets its Ton against the whole circuit with the extracted core at the same corner, and review_model_ton judges its own Ton; both read "schematic" for the same reason as Ton. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, −20 C, resistor and capacitor high) and ff_hot (1.98 V, 85 C, low). Rows named review_* and case_* are the project's own.

<!-- results begin: typed by scripts/results.tcl from the run named above; do not edit by hand -->
| row | limit | tt | ss_cold | ff_hot | unit | netlist | status |
|---|---|---|---|---|---|---|---|
| ton_typ | at least -5, at most 5 | 1.476 / 0.4951 / -0.1095 (vin 1.7/2.4/3.6) |  |  | % | schematic | met on the schematic |
| ton_corners | at least -8, at most 8 | 1.476 / 0.9006 / 0.4951 / 0.1494 / -0.1095 (vin 1.7/2.0/2.4/3.0/3.6) | 0.3017 / 0.4824 / 1.052 / 2.029 / 3.061 (vin 1.7/2.0/2.4/3.0/3.6) | 1.276 / 0.5328 / -0.1732 / -0.9909 / -1.704 (vin 1.7/2.0/2.4/3.0/3.6) | % | schematic | met on the schematic |
| ton_sigma | at most 0.04 | 0.02206 / 0.01836 (vin 1.7/3.6) |  |  |  | schematic | met on the schematic |
| ton_sigma_trimmed | at most 0.025 | 0.01366 / 0.009989 (vin 1.7/3.6) |  |  |  | schematic | met on the schematic (stretch) |
| trim_down | at least 25 | 25.91 (vin 2.4) | 25.47 (vin 2.4) | 25.28 (vin 2.4) | % | schematic | met on the schematic |
| trim_up | at least 25 | 25.78 (vin 2.4) | 25.3 (vin 2.4) | 25.17 (vin 2.4) | % | schematic | met on the schematic |
| trim_step | at most 3.5 | 3.473 (vin 2.4) | 3.416 (vin 2.4) | 3.394 (vin 2.4) | % | schematic | met on the schematic |
| delay | at most 5 | 2.76 / 1.156 (vin 1.7/3.6) | 3.513 / 1.394 (vin 1.7/3.6) | 2.288 / 1.063 (vin 1.7/3.6) | ns | schematic | met on the schematic |
| out_high | at most 50 | 0.279 / 0 (vin 1.7/3.6) | 0.538 / 0 (vin 1.7/3.6) | 0.177 / 0 (vin 1.7/3.6) | mV | schematic | met on the schematic |
| out_low | at most 50 | 0.0002359 / 0.003966 (vin 1.7/3.6) | 0.000103 / 0.004753 (vin 1.7/3.6) | 0.0003758 / 0.001304 (vin 1.7/3.6) | mV | schematic | met on the schematic |
| iavg | at most 40 | 39.51 (vin 3.6) |  |  | uA | schematic | met on the schematic |
| iidle | at most 24 | 18.67 (vin 3.6) |  |  | uA | schematic | met on the schematic |
| iidle_stretch | at most 12 | 18.67 (vin 3.6) |  |  | uA | schematic | missed on the schematic (stretch) |
| clamp_pm | at least 50 | 72.29 / 90.69 (vin 1.7/3.6) | 74.37 / 88.26 (vin 1.7/3.6) | 66.43 / 82.77 (vin 1.7/3.6) | deg | configured | met |
| gen_settle | at most 1 | 0.566 / 0.6427 (vin 1.7/3.6) | 0.6314 / 0.7137 (vin 1.7/3.6) | 0.6342 / 0.6636 (vin 1.7/3.6) | us | configured | met |
| comp_ready | at most 10 | 7.385 | 9.765 | 6.512 | ns | configured | met |
| function_typ | at least 4, at most 4 | 4 / 4 (vin 1.7/3.6) |  |  |  | schematic | met on the schematic |
| function_corners | at least 4, at most 4 | 4 / 4 (vin 1.7/3.6) | 4 / 4 (vin 1.7/3.6) | 4 / 4 (vin 1.7/3.6) |  | schematic | met on the schematic |
| model_agree | at least -4, at most 4 | 0.7764 / 0.1982 / -0.1415 (vin 1.7/2.4/3.6) | 0.9251 / 0.053 / -0.2969 (vin 1.7/2.4/3.6) | 0.6092 / 0.0707 / -0.22 (vin 1.7/2.4/3.6) | % | schematic | met on the schematic |
| logic_bench | at most 0 | 0 |  |  |  | configured | met |
| logic_reset | at most 0 | 0 |  |  |  | configured | met |
| flow_violations | at most 0 | 0 |  |  |  | configured | met |
| flow_setup | at least 0 | 10.02 |  |  | ns | configured | met |
| flow_hold | at least 0 | 4.69 |  |  | ns | configured | met |
| review_hold_out | at most 50 | 17.36 (vin 3.6) | 22.12 (vin 3.6) | 11.78 (vin 3.6) | mV | schematic | met on the schematic |
| review_hold_x | at most 1.98 | 1.794 (vin 3.6) | 1.763 (vin 3.6) | 1.779 (vin 3.6) | V | schematic | met on the schematic |
| review_comp_delay | at least 0, at most 2.5 | 1.599 | 2.539 | 1.11 | ns | configured | missed |
| review_comp_early | at least -1 | 1.445 | 3.677 | -0.2035 | ns | configured | met |
| review_comp_delay_typ | at most 1.5 | 1.599 |  |  | ns | configured | missed |
| review_retrigger | at most 0 | 0 (vin 3.6) | 0 (vin 3.6) | 0 (vin 3.6) |  | schematic | met on the schematic |
| review_ramp_start | at least -5, at most 5 | -3.282 / 1.473 (vin 1.7/3.6) | -1.272 / 0.7709 (vin 1.7/3.6) | -4.742 / 3.021 (vin 1.7/3.6) | mV | schematic | met on the schematic |
| review_ramp_kick | at least -5, at most 5 | 0.6099 / -15.45 (vin 1.7/3.6) | -2.926 / -12.63 (vin 1.7/3.6) | 6.422 / -15.09 (vin 1.7/3.6) | mV | schematic | missed on the schematic |
| case_enable | at most 0 | 0 (vin 3.6) | 0 (vin 3.6) | 0 (vin 3.6) |  | schematic | met on the schematic |
| case_gen_hold | at most 1.98 | 1.244 | 1.339 | 1.208 | V | configured | met |
| review_hold_lost | at most 10 | 4.92 (vin 3.6) | 6.25 (vin 3.6) | 3.42 (vin 3.6) | ns | schematic | met on the schematic |
| case_vdd_sag | at most 250 | 12.6 / 13.41 / 15.05 / 21.27 (vsag 0.8/0.9/1.0/1.1) | 15.63 / 21.15 / 147.1 / 151.5 (vsag 0.8/0.9/1.0/1.1) | 11.27 / 12.26 / 13.26 / 14.33 (vsag 0.8/0.9/1.0/1.1) | ns | schematic | met on the schematic |
| case_vok | at least 1.3, at most 1.58 | 1.463 | 1.419 | 1.508 | V | schematic | met on the schematic |
| case_vok_mismatch | at least 1.3, at most 1.58 | 1.388 to 1.502 (30 values) |  |  | V | schematic | met on the schematic |
| case_powerup | at most 0 | 0 | 0 | 0 |  | schematic | met on the schematic |
| case_powerup_longest | at most 2 | 0.058 | 0 | 0.222 | % | schematic | met on the schematic |
| case_powerup_x | at most 1.98 | 1.484 | 1.24 | 1.795 | V | schematic | met on the schematic |
| case_trim_between | at least -8, at most 8 | 1.239 (vin 1.8) | 0.313 (vin 1.8) | 0.9962 (vin 1.8) | % | schematic | met on the schematic |
| case_enable_x | at most 1.98 | 1.854 (vin 3.6) | 1.915 (vin 3.6) | 1.802 (vin 3.6) | V | schematic | met on the schematic |
| review_model_ton | at least -5, at most 5 | 2.264 / 0.6943 / -0.2508 (vin 1.7/2.4/3.6) |  |  | % | schematic | met on the schematic |
| case_trim_hold | at least -0.5, at most 0.5 | -0.000303 / 0.003896 (vin 3.6/3.6) | -0.0006403 / -0.001068 (vin 3.6/3.6) | -0.003742 / -0.004552 (vin 3.6/3.6) | % | schematic | met on the schematic |
| case_trim_next | at least 10 | 21.56 (vin 3.6) | 21.07 (vin 3.6) | 20.91 (vin 3.6) | % | schematic | met on the schematic |
| review_ton_tilt | at most 4 | 1.586 | 2.759 | 2.98 | points | schematic | met on the schematic |
| review_ton_typ_margin | at least -3, at most 3 | 1.476 / 0.4951 / -0.1095 (vin 1.7/2.4/3.6) |  |  | % | schematic | met on the schematic |
| review_iavg_margin | at most 34 | 39.51 (vin 3.6) |  |  | uA | schematic | missed on the schematic |
| review_sigma_low | at most 0.027 | 0.02206 (vin 1.7) |  |  |  | schematic | met on the schematic |
| case_powerup_vref | at most 0 | 1 / 0 (vreframp 1/2) | 0 / 0 (vreframp 1/2) | 4 / 0 (vreframp 1/2) |  | schematic | missed on the schematic |
| case_powerup_vref_longest | at most 2 | 0.063 / 0 (vreframp 1/2) | 0.011 / 0.004 (vreframp 1/2) | 627.9 / 0.134 (vreframp 1/2) | % | schematic | missed on the schematic |
| review_ton_history | at least -0.5, at most 0.5 | 0.2223 / 0.002554 (vin 1.7/3.6) | 0.08266 / -0.01135 (vin 1.7/3.6) | 0.3733 / -0.02797 (vin 1.7/3.6) | % | schematic | met on the schematic |
| review_ton_retrig | at least -5, at most 5 | 0.619 to 2.21 (8 values) |  |  | % | schematic | met on the schematic |
| review_ton_retrig_fast | at least -5, at most 5 | -0.1238 / -0.04363 / -0.04657 (gap 7/10/12) |  |  | % | schematic | met on the schematic |
| review_ton_retrig_trim | at least -8, at most 8 | 2.182 / 0.9435 (vin 1.7/2.4) | 0.6224 / 1.282 (vin 1.7/2.4) | 2.196 / 0.3841 (vin 1.7/2.4) | % | schematic | met on the schematic |
| review_retrig_short | at most 0 | 0 / 0 (vin 1.7/2.4) | 0 / 0 (vin 1.7/2.4) | 0 / 0 (vin 1.7/2.4) |  | schematic | met on the schematic |
| review_ton_temp | at least -3, at most 3 | 4.704 / 4.434 / 3.903 (vin 1.7/2.4/3.6) |  |  | % | schematic | missed on the schematic |
| review_comp_history | at least -100, at most 100 | -22.81 (vin 3.6) | -13.65 (vin 3.6) | -36.42 (vin 3.6) | ps | configured | met |
| case_powerup_vref_hot | at most 2 | 3233.0 (temp 85) | 854.3 (temp 85) | 7292.9 (temp 85) | % | schematic | missed on the schematic |
<!-- results end -->

The crossings of the corners (ss at 85 C with resistor and capacitor low or high, ff at 85 C with vdd 1.62 V, ff at −20 C with resistor and capacitor high, tt at 85 C with vdd 1.62 V) are held by `signoff/bort_cross.toml` (schematic, the generator's operating point) and `signoff/bort_cross_drawn.toml` (extracted, generator start-up, comparator start-up and a pulse soon after another). The figures of the shortest bench of every block at each crossing are in doc/notes/crossings.md.

## Margin rows

Rows of the project's own hold figures well inside the specification's limits, so that the blocks still to come have room. Each gates once met, and the unmet ones are on the pending list with their figures.

| row | bench | holds |
|---|---|---|
| review_ton_tilt | ton_tilt (`tclsh scripts/ton_trim.tcl tilt`) | largest minus least Ton error over vin 1.7 to 3.6 V at the code solved at 2.4 V, at most 4 points |
| review_ton_typ_margin | ton | ton_typ within ±3 % |
| review_iavg_margin | power | iavg at most 34 uA |
| review_sigma_low | ton_trim | ton_sigma at vin 1.7 V at most 2.7 % |
| review_ton_history | history | a pulse 40 ns after the last against a lone one, ±0.5 % |
| review_comp_history | comp_history | the comparator's delay 40 ns after a pulse, ±100 ps |
| review_ton_temp | ton_temp | Ton at -20 and 85 C against 27 C with code 8 held, ±3 % |
| case_powerup_vref, case_powerup_vref_longest, case_powerup_vref_hot | powerup | power-up with vref rising with vdd or after it, and with vdd 1.62 V at 85 C |

review_ton_retrig and review_ton_retrig_fast (bench retrig_ton) hold a pulse triggered 5, 7, 10 or 12 ns after the previous one ended to ton_typ's own ±5 % at tt, code 8, vin 1.7 and 2.4 V, and from 7 ns at 3.6 V, where a trigger 5 ns after the end comes before ready and is dropped. review_ton_retrig_trim (bench retrig_trim, `tclsh scripts/pulses_trim.tcl retrig`) holds the worst such pulse for gaps of 8 to 28 ns in steps of 4 ns to ton_corners' ±8 % at tt, ss_cold and ff_hot, vin 1.7 and 2.4 V, at the code solved at 2.4 V for the corner. A trigger that comes before ready is dropped and not counted, and review_retrig_short counts the second pulses that do not come within 50 mV of vin. cross_ton_retrig and cross_retrig_short hold the same at the hot crossings with vdd 1.62 V.

The benches budget (supply current by block) and gen_share (the ramp current's mismatch by device) have no row and are run by hand.

## Trim hold logic

The trim pins reach bort_ramp through bort_trim (rtl/bort_trim.sv), four latches that pass t0 to t3 while q is low and hold the code while q is high. A code written during a pulse therefore takes effect from the next pulse. `make flow` runs flow/run.sh, which takes the RTL through the stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform sky130hd) with flow/config.mk and flow/bort_trim.sdc into build/flow/, times it with flow/report.tcl, and writes the routed netlist as SPICE of kit cells (build/flow/bort_trim.spice, by scripts/verilog_spice.tcl). cells/bort.spice places it as Xtrim between the trim pins and the ramp, and signoff simulates it as a leaf cell, with the kit's sky130_fd_sc_hd subcircuits that it uses copied into the file. Every command bench that includes cells/bort.spice must list bort_trim in its `cell`. The routed block holds four dlxtn_1 latches and a clock tree of three clkbuf_1 on q, 84 transistors in all. The flow's port buffers are left out, because they would add 64 more to every whole-circuit transient. The flow takes about 50 s on two cores. `make check` and `make` run it ahead of signoff, and `bash .ci/run` stops with a plain message when iverilog, vvp, yosys or openroad is not on PATH or `$FLOW_HOME` does not hold the flow scripts.

The SDC times q as a clock of 100 ns, the least retrigger interval, high for 20 ns, which is shorter than the shortest pulse. The code may move from 5 ns after q rises until 10 ns before the next rise, and it must be at the array 2 ns after q rises, when the ramp is released. Timing is taken on the extracted wires at ss_n40C_1v60 and ff_100C_1v95 with a 5 % derate. A latch that borrows time shows a slack of 0 at its D pin, so its setup slack is taken as the borrow still allowed before it closes.

| bench | kind | runs | rows |
|---|---|---|---|
| logic | command, scripts/logic.tcl | the Icarus bench of the RTL against a reference model (directed pulses, every code moved during a pulse, 2000 random steps), the reset test with q low until the supply is up and while en is low, then the bench's first 60 vectors after a supply ramp in the routed netlist, in ngspice at tt | logic_bench, logic_reset |
| flow | command, flow/run.sh | the flow in the run's own folder, routing DRC and antenna violations, worst setup and hold slack of both corners | flow_violations, flow_setup, flow_hold |
| trim_hold | deck | four pulses at vin 3.6 V with the code moved from 8 to 0 in the first and from 8 to 15 in the third, against the same pulses at code 8 | case_trim_hold, case_trim_next |

signoff refuses a command bench that never reads `$SIGNOFF_NETLIST`. The logic bench lists bort_trim and reads it because it simulates the routed netlist that signoff gives it: a wrong code there counts as a failure, and an output more than 10 % of vdd from a rail as an unknown output.

| figure | value | run and netlist |
|---|---|---|
| failures | 0 (2731 RTL checks, 61 netlist checks) | `signoff sim signoff/bort.toml logic`, routed netlist |
| unknown_outputs | 0 (7 reset checks, 61 netlist checks) | same |
| violations | 0 | `signoff sim signoff/bort.toml flow` |
| setup_slack_ns | 10.02 ns | same |
| hold_slack_ns | 4.69 ns | same |
| hold_change_pct | -0.018 to +0.0004 % over both moves and every corner, in the CI run of commit 14057be | `signoff sim signoff/bort.toml trim_hold --corner tt,ss_cold,ff_hot`, extracted core, routed bort_trim, bort_ctl and bort_drv as schematics |
| next_step_pct | 18.17 % at ff_hot, 21.93 % at tt, 25.07 % at ss_cold | same |

The planted fault trim_latch_level opens the latches on the wrong level of q. On a patched copy, after `make flow`, logic_bench read 1766 failures (1743 in the RTL, 23 in the routed netlist).

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project needs and does not ship. Only a last line of SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which `make check` prints after the runs.

| configuration | kind | holds |
|---|---|---|
| signoff/bort.toml | models | every locked row of `signoff/bort.limits.toml` and the project's own rows, at tt, ss_cold and ff_hot, on the extracted core; planted faults |
| signoff/bort_gen.toml, bort_ramp.toml, bort_comp.toml | analog | DRC (KLayout and Magic), LVS and extraction of each drawn cell, and one row on the cell alone |
| signoff/bort_cross.toml | models | the generator's operating-point rows on the schematic, at the main corners and the crossings |
| signoff/bort_cross_drawn.toml | models | start-up of the drawn generator and comparator at the crossings, and a pulse soon after another at the hot crossings with vdd 1.62 V |

## Commands

On a fresh machine, `bash .ci/run` installs what is missing (Tcl and make from Debian's packages) and runs `make check`: the project's own tests (`tclsh tests/all.tcl`), the Verilog-A view (`make model`), the layouts (`make layout`), the trim hold logic through the OpenROAD flow (`make flow`), then `signoff run` on every configuration in `signoff/`, then the pending list. `make` runs the main job, the whole circuit at typical: Ton at vin 1.7, 2.4 and 3.6 V and the four-trigger pulse count, with the judgement of each row of the two benches. It builds the view, the layouts and the trim hold logic first, and ends with an error while a row of those benches misses, as review_ramp_kick of the ton bench does now (on the pending list). `make pictures` renders the layouts to doc/layout/ with the kit's layer colours, and `make results` types the table above from the last sign-off run.

The last run of `bash .ci/run` on a fresh clone with an empty HOME (commit a23308b, the circuit of the results above) took 26 min 49 s on 8 cores, with nothing else on the machine; its CPU time was not taken. Its rows of `signoff/bort.toml` took 1252 s, its five planted faults 130 s and the rows of `signoff/bort_cross_drawn.toml` 137 s. It ended SIGNOFF OPEN on bort, every miss on the pending list, and SIGNOFF PASS on bort_comp, bort_cross, bort_cross_drawn, bort_gen and bort_ramp; all five planted faults were caught. The aim of 22 min on 8 cores is missed by about 5 min (doc/notes/ci-run-time.md). It was not timed on two cores (`taskset -c 0,1`).

`make records` runs the noise bench and the trim bench at the three corners and writes doc/results/noise.csv and doc/results/trim.csv (minutes, not part of `make check`). `make datasheet` draws the plots in doc/plots with gnuplot (Debian's gnuplot-nox, which `make check` does not need) from the records in doc/results and types the trim and jitter tables into doc/datasheet.rst. `make datasheet-table SPEC=folder RUN="words"` types the datasheet's table of characteristics from the spec folder of a sign-off run, named by the words given.

The benches ctl_timing, drv_hold and sag check bort_ctl and bort_drv on their own or outside the vdd range; `signoff sim signoff/bort.toml ctl_timing --corner tt --at vin=3.6` runs one by hand.

## Verilog-A view

`model/bort.va` is an event-free Verilog-A view of the one-shot (a resistor current, a ramp with a smooth reset, a tanh threshold and an RC delay), described in the document Verilog-A view. `make model` compiles it with OpenVAF into `build/model/bort.osdi`, which every simulation of `signoff/bort.toml` loads, so `make check` builds it ahead of the sign-off. The command bench `model` takes the view's parameters from block runs at each corner and compares its Ton with the transistors (row model_agree). `make sweep` runs the bench `sweep` at each corner and writes `doc/results/sweep.csv` (the view at 40 vin points from 1.7 to 3.6 V and the transistors at 1.7, 2.4 and 3.6 V, both at the corner's solved trim code) and `doc/results/model_params.csv` (the parameters at that code). `make pfm` runs a behavioural PFM loop around the view with those parameters and writes the spread of the inductor peak current to `doc/results/pfm.csv`. The first line of each record names the command that wrote it.

## Repository

| folder | contents |
|---|---|
| cells | the circuits, one subcircuit a file, and the ramp's netlist writer |
| layout | Magic scripts of the drawn cells |
| model | the Verilog-A view |
| benches | ngspice testbenches, one a figure group, and the shared fixture |
| scripts | Tcl: the trim search driving ngspice, the pulse readers, the results table, the view's block fits, sweep and PFM loop, the csv records |
| signoff | sign-off configurations, locked limits, pending list |
| tests | tcltest suites, their cases, and the planted faults |
| doc | design review table, design notes, layout pictures and their renderer |
| doc/results, doc/plots | records for the datasheet, and its plots with their gnuplot scripts |
