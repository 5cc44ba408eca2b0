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

RESULTS_TABLE

## Sign-off

The project's sign-off is the machine's `signoff` command, which this project needs and does not ship. `signoff run signoff/bort.toml` runs every bench at the typical, slow-cold and fast-hot corners and holds each figure to the locked limits in `signoff/bort.limits.toml`. Only a last line of SIGNOFF PASS is signed off. Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which `make check` prints after the run.

## Commands

On a fresh machine, `bash .ci/run` installs what is missing (Tcl and make from Debian's packages) and runs `make check`: the project's own tests (`tclsh tests/all.tcl`), then `signoff run` on every configuration in `signoff/`, then the pending list. `make` runs the main job, the whole circuit at typical: Ton at vin 1.7, 2.4 and 3.6 V and the four-trigger pulse count.

RUNTIME

## Repository

| folder | contents |
|---|---|
| cells | the circuits, one subcircuit a file |
| benches | ngspice testbenches, one a figure group, and the shared fixture |
| scripts | Tcl: the trim search driving ngspice, the pulse readers |
| signoff | sign-off configuration, locked limits, pending list |
| tests | tcltest suites, their cases, and the planted faults |
| doc | design review table, design notes |
