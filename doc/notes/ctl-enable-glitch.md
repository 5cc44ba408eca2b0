# Short en glitches and the enable hold-off

## Failure
With en low for 2 ns at tt, vin 3.6 V, and a trigger 20 ns after en returned, the pulse was 43.97 ns against 23.70 ns. Glitches of 0.5, 1 and 4 ns gave 42.7 to 45.6 ns. The generator followed en within about 1 ns and restarted, while the enable hold-off in bort_ctl only restarted once its 0.4 pF node crossed the Schmitt threshold, which a glitch under about 4 ns never reached. ready therefore stayed high while the generator settled.

## Fix
en is now taken once, in bort_ctl, by a run latch. Any en low (or vdd out of range, see the note on the supply detector) clears run at once, and run is set again only after the hold-off node has been recharged above the Schmitt threshold. The generator's enable, the latch reset and the hold-off all follow run, so a glitch either is too short to flip the latch and disturbs nothing, or restarts the whole hold-off (1.8 to 2.4 us).

## Runs
The enable bench now sends six en glitches (0.5, 1, 2, 4, 8 and 16 ns, returning 3 us apart) with triggers 20, 100 and 400 ns after each, on top of the trigger every 500 ns. Every pulse is judged against the settled width (2 %).

| design | corner | pulses | enable_bad | worst width error |
|---|---|---|---|---|
| landed bort_ctl | tt | 45 | 8 | +91.9 % |
| run latch | tt | 21 | 0 | -0.05 % |
| run latch | ss_cold | 14 | 0 | +0.01 % |
| run latch | ff_hot | 21 | 0 | +0.003 % |

Runs: `signoff sim signoff/bort.toml enable --corner C` (schematic, vin 3.6 V). The landed row comes from the same bench run on a copy of the previous bort_ctl.
