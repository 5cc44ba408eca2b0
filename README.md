# BORT

BORT is the adaptive on-time one-shot of a light-load PFM buck on SKY130. Each rising edge on `trig` fires one high-side gate pulse on `out`, from `vin` to ground, whose width holds the inductor peak near 7.5 mA with a 7.4 uH coil. A current I = (VIN − VOUT)/R charges a capacitor C from zero, and the pulse ends when the ramp crosses VREF, so Ton = R·C·VREF/(VIN − VOUT) and Ton·(VIN − VOUT) = 55.5 ns·V (23.1 ns at 3.6 V, 46.3 ns at 2.4 V, 111 ns at 1.7 V).

The resistor runs from `vin` to a node x that a five-transistor OTA clamps to `vout` through an NMOS sink, so the resistor current is (VIN − VOUT)/R with no subtraction. A twin of the sink, cascoded on the same bias, copies the current into a wide-swing PMOS mirror that charges the ramp. The ramp is a MIM array with a 4-bit trim, released by an NMOS reset switch. A continuous-time comparator, biased only while a pulse runs, resets a latch, and a thick-oxide level shifter and output stage drive the load.

## Block diagram

```
 vin ── SWEN ── R ── x ── MSC ── MS ── vss          (MSC and MCC on one cascode bias)
                     │
 vout ── OTA(−)      │
         OTA(+) ─────┘
         OTA out ── g ── MS, MC; Miller C and nulling R to x

 vdd ── PMOS cascoded 1:1 mirror ── MCC ── MC ── vss
              └── ramp ──┬── unit-cell MIM array, t[3:0]
                         ├── reset switch (rst)
 vref ── comparator(−)   │
         comparator(+) ──┘── trip

 trig ── arm and set (gated by ready) ──┐
 trip or not en ─────────────────────── SR latch ── q ── level shifter ── out (200 fF, vin to 0)
                                           └── comp_en at q, rst released as out rises
```

## Cells

| cell | file | contents |
|---|---|---|
| bort_gen | cells/bort_gen.spice | SWEN and its enable shifter with a vdd-absent hold, x hold switch, resistor, OTA, sink and twin with cascodes, compensation, ramp mirror, bias |
| bort_ramp | cells/bort_ramp.spice | base capacitor, trim bits of 2^k unit pairs with their switches, reset switch |
| bort_comp | cells/bort_comp.spice | lvt PMOS preamplifier with diode loads, self-biased second stage, static output held low while off |
| bort_ctl | cells/bort_ctl.spice | arm and set gating, reset-dominant latch, comp_en and rst drivers, ready hold-off, 1 us enable hold |
| bort_drv | cells/bort_drv.spice | thick-oxide level shifter, output buffer, vdd-absent hold |
| bort | cells/bort.spice | top cell, with estimated wire loads between the blocks |

## Pins

| pin | direction | level | use |
|---|---|---|---|
| vin | supply | 1.7 to 3.6 V | battery rail |
| vout | input | 1.2 V | buck output, the clamp's reference |
| vdd | supply | 1.62 to 1.98 V | core supply |
| vss | ground | 0 V | |
| en | input | vdd | enable, active high; raise it only once vdd is within its range |
| trig | input | vdd | a rising edge fires one pulse; it must stay high at least 2 ns |
| vref | input | 0.5 V | ramp threshold |
| ibias | input | 1 uA | sunk by the cell from a source on vdd |
| t0 to t3 | input | vdd | trim code, binary, mid code 8 |
| out | output | vin | gate drive into 200 fF |

Triggers are ignored for at least 1 us after en rises, while the generator settles, and for a few nanoseconds after each pulse ends. A trigger that arrives while it is ignored is dropped, never held.

## Results

Every figure below is from the schematic (kit devices with junction areas and estimated wire loads), simulated by `signoff sim signoff/bort.toml BENCH --corner C` one corner at a time, with the rows' vin values. The sigma rows come from `signoff sim signoff/bort.toml ton_trim --corner tt --at vin=1.7,3.6`, 30 fixed-seed mismatch samples. Nothing here is extracted or from a model yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, −20 C, resistor and capacitor high) and ff_hot (1.98 V, 85 C, low).

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ton_typ, error at code 8, vin 1.7 / 2.4 / 3.6 V | ±5 % | −2.76 / −1.03 / +2.48 % | | | met |
| ton_corners, error at the corner's code, vin 1.7 to 3.6 V | ±8 % | −2.76 to +2.48 % (code 8) | −4.04 to +5.57 % (code 1) | −10.24 to −6.78 % (code 15) | missed at ff_hot |
| ton_sigma, sigma/mean at code 8, vin 1.7 / 3.6 V | 4 % | 2.59 / 1.74 % | | | met |
| ton_sigma_trimmed (stretch), vin 1.7 / 3.6 V | 2.5 % | 1.10 / 0.97 % | | | met |
| trim_down / trim_up, vin 2.4 V | ≥ 25 % | 25.46 / 25.30 % | 25.94 / 25.76 % | 24.51 / 24.32 % | met (rows at tt) |
| trim_step, vin 2.4 V | ≤ 3.5 % | 3.42 % | 3.49 % | 3.30 % | met |
| delay, trigger to out, vin 1.7 / 3.6 V | ≤ 5 ns | 2.76 / 1.15 ns | 3.50 / 1.37 ns | 2.28 / 1.05 ns | met |
| out_high / out_low | ≤ 50 mV | 0.28 / 0.0001 mV | 0.54 / 0.0001 mV | 0.19 / 0.0004 mV | met |
| iavg, retrigger every 100 ns, vin 3.6 V | ≤ 40 uA | 26.7 uA | | | met |
| iidle, vin 3.6 V | ≤ 24 uA (stretch 12) | 13.6 uA | | | met, stretch missed |
| clamp_pm, vin 1.7 / 3.6 V | ≥ 50 deg | 76.9 / 95.7 deg | 78.8 / 95.6 deg | 70.1 / 87.7 deg | met |
| gen_settle, vin 1.7 / 3.6 V | ≤ 1 us | 0.70 / 0.60 us | 0.78 / 0.77 us | 0.71 / 0.62 us | met |
| comp_ready | ≤ 10 ns | 3.81 ns | 4.00 ns | 3.82 ns | met |
| function_typ / function_corners, pulses for four triggers | 4 | 4 | 4 | 4 | met |
| model_agree | ±4 % | | | | not built |
| logic and flow rows | | | | | not built |

The pulse count is judged at the trim code that the bench solves for its corner at 2.4 V, with every pulse within 30% of the invariant and starting within 10 ns of its trigger.

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project needs and does not ship. `signoff run signoff/bort.toml` runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the locked limits in `signoff/bort.limits.toml`. Only a last line of SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which `make check` prints after the run.

## Commands

On a fresh machine, `bash .ci/run` installs what is missing (Tcl and make from Debian's packages) and runs `make check`: the project's own tests (`tclsh tests/all.tcl`), then `signoff run` on every configuration in `signoff/`, then the pending list. `make` runs the main job, the whole circuit at typical: Ton at vin 1.7, 2.4 and 3.6 V and the four-trigger pulse count.

A whole `bash .ci/run` on a fresh clone, pinned to two cores with `taskset -c 0,1`, took 24 min 50 s, of which the spec check took 1471 s, the 60 mismatch samples of ton_trim among it. Its verdict was SIGNOFF OPEN, with every failing row on the pending list, and both planted faults caught.

The benches ctl_timing and drv_hold check bort_ctl and bort_drv on their own. No row uses them, so the sign-off run does not run them; `signoff sim signoff/bort.toml ctl_timing --corner tt --at vin=3.6` runs one by hand.

## Repository

| folder | contents |
|---|---|
| cells | the circuits, one subcircuit a file |
| benches | ngspice testbenches, one a figure group, and the shared fixture |
| scripts | Tcl: the trim search driving ngspice, the pulse readers |
| signoff | sign-off configuration, locked limits, pending list |
| tests | tcltest suites, their cases, and the planted faults |
| doc | design review table, design notes |
