# Run time of the sign-off

## Cause
The last CI run before this change took 29 min 59 s on 8 cores. The trim search under mismatch (bench ton_trim, 78 runs) took 113 of the 188 CPU minutes of the rows of signoff/bort.toml, and the sixteen-code trim bench 18 more. Most of a pulse's cost was its time step. Without a largest step, ngspice takes the print step of `tran 20p` as its largest step, so a 206 ns run at vin 1.7 V took at least 10,300 steps, most of them on the linear part of the ramp.

## Steps and their accuracy
Each figure below is from one bench at tt, on the extracted core with bort_ctl and bort_drv as schematics, with the other benches of the session running on the same machine.

| bench | was | now | figure at the old step | at the new step | time, old / new |
|---|---|---|---|---|---|
| ton_trim, Ton at vin 1.7 V, code 8 | 20 ps | 50 ps | 105.794 ns | 105.812 ns | 81 s / 40 s |
| ton_trim, Ton at vin 3.6 V, code 8 | 20 ps | 50 ps | 23.8548 ns | 23.8534 ns | 40 s / 26 s |
| ton_trim, runs that only choose the code | 20 ps | 200 ps | 105.794 ns | 105.861 ns | 81 s / 19 s |
| ton, ton_err_pct at vin 1.7 / 2.4 / 3.6 V | 20 ps | 50 ps | -4.69 / -2.07 / 3.16 % | -4.67 / -2.06 / 3.15 % | |
| trim, range down / up / step | 20 ps | 50 ps | 25.81 / 25.65 / 3.493 % | 25.81 / 25.63 / 3.487 % | |
| enable, worst width against the settled one | 200 ps | 400 ps | -0.08 % | +0.16 % | 15.0 / 8.6 min |
| sag, pulse at ss_cold, vsag 1.0 / 1.1 V | 200 ps | 1 ns | 144.0 / 148.6 ns | 147.1 / 151.0 ns | |
| retrig, trim_hold | 20 ps | 50 ps | 0 bad, -0.012 % | 0 bad, -0.011 % | |

Commands: `ngspice` on the ton_trim deck of a run folder with `tran STEP STOP` for the Ton rows, and `signoff sim signoff/bort.toml BENCH --corner tt` for the others. The old figures of ton, trim, sag and trim_hold are those of the last CI run.

Steps that were tried and not kept: enable at 600 ps (worst width -1.35 %) and 1 ns (+4.4 %, two pulses judged wrong); powerup at 2 ns (longest pulse 0.87 % against 0.62 % at 1 ns) and 5 ns (1.90 %). Both stay at their old steps where those failed. powerup later took trtol=1 at its 1 ns step, because with the default trtol a pulse edge moved by a whole step (see doc/notes/comp-retrigger-hot.md); a 250 ps step held the rows too, at four times the CPU time.

## Runs saved
- The trim search's two probes (codes 4 and 12 at vin 2.4 V) place the code on a line only, so they run at 200 ps. The check of the solved code runs at 50 ps where its Ton is reported (the row's vin is 2.4 V, the tilt bench, the sweep) and at 200 ps where it only confirms the code.
- review_trim_down_corners, review_trim_up_corners and review_trim_step_corners are taken at vin 2.4 V, the trim vin, so at tt they share the run of trim_down, trim_up and trim_step instead of repeating the sixteen codes.

## Result
The CI run of commit 96fe533 on a fresh clone took 1 h 12 min on 8 cores and 397 min of CPU, with two design reviews using two to four of the cores for most of it, so the wall time is high. The aim of 22 min was not reached. The steps above saved about half of each search run, but the same round enlarged the comparator's preamplifier, added the tilt, history, temperature and comparator-history benches, and ran the power-up bench in three vref cases at every corner (nine runs of 10 to 15 us at 1 ns). The trim search under mismatch is still most of the time (78 runs, 211 min summed from the run folders' times on the shared cores). What remains to try is a search that shares its code between the rows' vin values, which the rows' structure (one run per vin) does not allow without a cache, and a shorter run after the pulse has ended.

The run of commit 1fae8ac on a fresh clone took 27 min 21 s on 8 cores and 185 min of CPU, with nothing else on the machine. The trim bench now fires its sixteen codes as pulses 600 ns apart after en and the hold-off, one transient of 13 us at a 50 ps step at each corner, about 15 min each; the three corners run side by side. Shorter steps between the pulses cannot be had without a longer step in them: a run with a 200 ps largest step moved single steps by up to about 0.12 ns (a local run of the old array at tt), against steps of about 1.6 ns that the rows judge to within 0.5 %.

The run of commit cceca7c on a fresh clone took 25 min 20 s on 8 cores with nothing else on the machine (23 min 12 s for commit ecff851, the same circuit, while this project's documents were being edited). The rows of signoff/bort.toml took 1252 s, with the new bench retrig_ton (eleven runs of two pulses at tt) among them, and the five planted faults 147 s.

The run of commit 7f7e01f, with the power-up deck at a 250 ps step and the new bench retrig_trim, took 34 min 14 s, its rows of signoff/bort.toml 1702 s: the twelve power-up runs took 2428 s of CPU, the trim search under mismatch 2847 s and the trim bench 2861 s. With trtol=1 at the old 1 ns step (commit a23308b) the run took 26 min 49 s and the rows 1252 s; retrig_trim takes about 540 s of CPU in signoff/bort.toml and 137 s of wall time in signoff/bort_cross_drawn.toml.
