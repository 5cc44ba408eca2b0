# vdd lost during a pulse

## Failure
With vdd, en and ibias falling over 10 ns, 5 ns into a pulse at vin 3.6 V, out stayed high for 41 ns at tt after vdd reached 0. The vdd-absent hold of bort_drv lifts its sense node through two long pfet_g5v0d10v5 devices that pass about 1 uA once vdd is gone, and the fall of vdd first coupled sense 0.2 V below ground. The hold bench read out only 85 ns after vdd was gone, so it could not see the delay.

## Fix
A MIM capacitor of about 100 fF couples vdd onto the gate of a strong pfet_g5v0d10v5 pull-up of sense, whose gate otherwise rests at vin through two long devices. A fast fall of vdd turns it on, and sense rises within a few nanoseconds once the sense pull-down (gate vdd) lets go. The pull-down was lengthened from 1 to 4 um so that it lets go earlier. A slow fall of vdd is taken by the supply detector in bort_ctl, which resets the latch while the shifter still works.

The same pull-up also holds out low while vin ramps with vdd absent, because its gate's bias cannot conduct before it does, whatever the ramp's speed. It replaces the gate capacitor from sense to vin of the earlier fix, which was removed.

## Runs
hold_lost_ns, from vdd crossing 90 % of its value to out crossing vin/2 (`signoff sim signoff/bort.toml hold --corner C`, schematic, vin 3.6 V):

| design | tt | ss_cold | ff_hot |
|---|---|---|---|
| landed bort_drv | 49.4 ns | | |
| pull-up, 53 fF coupling, 2 um device | 9.1 ns | 10.1 ns | 6.6 ns |
| 100 fF coupling, 4 um device, pull-down l 4 um | 7.0 ns | 9.7 ns | 6.4 ns |

The hold bench now ramps vin over 10 us with vdd at 0. With both the gate capacitor and the new pull-up removed, out rises to 1.22 V during that ramp (tt), and with the pull-up alone it stays at 17 mV.

## vdd sagging below its range
A review of the change found that vdd sagging to 0.8 to 1.1 V during a pulse at vin 1.7 V, with en following it, left out latched high: the latch was reset, but the shifter's pull-downs could not flip on 0.8 to 1.1 V of gate drive, and the hold stayed off because vin − vdd was below the thick pfet's threshold and its pull-down was still gated on by vdd. At tt with vdd at 0.9 V, out was still high 5 us later.

The hold's load and pull-down are now gated by vok, the supply detector's output, instead of vdd. vok equals vdd while vdd is in range and is at ground when vdd is absent, so nothing changes there, but it also falls as vdd sags below about 1.4 V, which turns the hold on. The hold's load then passes only tens of nanoamperes at vin 1.7 V, so the pulse is bounded rather than short (bench sag, `signoff sim signoff/bort.toml sag --corner C --at vsag=0.8,0.9,1.0,1.1`, schematic ctl and drv):

| corner | 0.8 V | 0.9 V | 1.0 V | 1.1 V |
|---|---|---|---|---|
| tt | 158 ns | 189 ns | 149 ns | 84 ns |
| ss_cold | over 1 us | 862 ns | 521 ns | 376 ns |
| ff_hot | 14 ns | 15 ns | 22 ns | 36 ns |

The row case_vdd_sag (at most 250 ns) is met at tt and ff_hot and missed at ss_cold, where it stands on the pending list. A stronger load would need more than 0.15 uA from vin while vdd is in range.

### Repair at ss_cold
Probing the sag bench at ss_cold showed that the hold's load was not the only delay. With vdd sagged to 0.9 and 1.0 V, vok fell 676 and 340 ns after the pulse started, and out fell 190 and 184 ns after vok. With vdd at 0.8 V, vok fell only after about 1.9 us (a 6 us run). At these supplies the detector's pair passes tens of nanoamperes, so its output vo needs hundreds of nanoseconds to leave the 20 fF capacitor that holds it, and the first inverter of vok barely conducts at 0.8 V, ss, −20 C.

Both cells were changed:
- bort_drv has a second 100 fF MIM from vok to fg, so that the fall of vok adds to the fall of vdd on the gate of the fast pull-up. The fall of vdd alone leaves that pmos with 0.76 V of gate drive at vin 1.7 V, below its threshold at ss, −20 C.
- A fast sag path in bort_ctl holds the earlier vdd on a 100 fF MIM (vh) through two L 20 pmos. An lvt pmos with its gate on vdd and its source on vh pulls a node (drop) high when vdd falls by more than its threshold, and drop grounds vo and vok. This covers the sags to 0.8 and 0.9 V.
- The capacitor that holds vo low during power-up has its lower plate on vok instead of ground. vok is at ground until the detector decides, so power-up is unchanged, and when vdd sags vok falls with it and carries vo down.
- The first pmos of the vok inverters is an lvt device of W 0.42, L 4, and the second nmos an lvt device of W 0.84. With vo carried down by the capacitor, this decides the sags to 1.0 and 1.1 V.

sag_pulse_ns at vsag 0.8 / 0.9 / 1.0 / 1.1 V (`signoff sim signoff/bort.toml sag --corner C --at vsag=0.8,0.9,1.0,1.1`, schematic ctl and drv). Rows 1 to 6 are the attempts, in order. Attempt 1 held vh through one L 20 device on 55 fF, the later ones through two on 100 fF.

| design | ss_cold | tt | ff_hot |
|---|---|---|---|
| before | over 1 us / 862 / 521 / 376 ns | 158 / 189 / 149 / 85 ns | 14 / 15 / 22 / 36 ns |
| 1: fast path onto vo, vok coupled onto fg | over 1 us / 151 / 454 / 303 ns | | |
| 2: as 1, first vok pmos lvt W 0.84, L 0.35 | 23 / 21 / 157 / 132 ns | 13 / 14 / 15 / 16 ns | no pulse |
| 3: as 1, drop also on vok | 16 / 22 / 448 / 300 ns | | |
| 4: as 3, capacitor on vo removed | 1.0 V: 66 ns | | |
| 5: as 3, capacitor's lower plate on vok | 16 / 22 / 237 / 197 ns | | |
| 6: as 5, first vok pmos lvt W 0.42, L 1 | 16 / 20 / 85 / 97 ns | 13 / 14 / 15 / 17 ns | 12 / 12 / 13 / 14 ns |
| kept: as 5, first vok pmos lvt W 0.42, L 4 | 16 / 21 / 144 / 149 ns | 13 / 14 / 15 / 21 ns | 12 / 13 / 13 / 14 ns |

In attempt 1, vh fell to 1.55 V during the 10 ns fall to 1.0 V, so drop reached only 0.14 V, and at 0.8 V vo was grounded at once but vok stayed at 0.8 V for 900 ns because of the first inverter. In attempt 2 no pulse was fired at ff_hot. The detector's output rests at only 1.14 V with vdd at 1.98 V (vref plus the pair's gate drive), which leaves a wide lvt pmos on, so vok stayed low and run never rose. In attempt 3 the sags to 1.0 and 1.1 V are too shallow for the fast path (0.62 and 0.52 V against an lvt threshold near 0.6 V at ss, −20 C). Attempt 4 was run at 1.0 V only. In the vok bench it let vok rise during power-up as early as vdd 0.81 V at ss_cold, in 9 of 90 mismatch samples over the three corners, which is the case that the capacitor had been added for. Attempt 6 raised iidle at tt from 16.96 to 17.46 uA, because the first pmos conducts at idle. The kept L 4 device adds 0.08 uA.

With the kept design (schematic, three corners, the corner's vin unless stated):

| run | tt | ss_cold | ff_hot | before |
|---|---|---|---|---|
| vok, vdd at vok rising | 1.463 V | 1.419 V | 1.508 V | 1.453 / 1.411 / 1.502 V |
| vok, 30 mismatch samples at tt | 1.389 to 1.502 V, sigma 27.1 mV | | | 1.377 to 1.492 V, 27.4 mV |
| hold, hold_lost_ns, vin 3.6 V | 4.73 ns | 6.30 ns | 4.13 ns | 6.75 / 8.51 / 5.14 ns |
| hold, hold_out_mv, vin 3.6 V | 17.36 mV | 22.12 mV | 11.79 mV | 16.44 / 20.77 / 11.51 mV |
| power, iidle, vin 3.6 V | 17.04 uA | 15.18 uA | 21.09 uA | 16.96 / 15.18 / 20.81 uA |
| power, iavg, vin 3.6 V | 38.72 uA | 32.69 uA | 49.49 uA | 38.64 / 32.69 / 49.21 uA |
| drv_hold, vdd at release on a 1 us fall | 1.405 V | 1.334 V | 1.456 V | 1.382 / 1.273 / 1.451 V |
| delay, vin 1.7 / 3.6 V | 2.76 / 1.15 ns | 3.49 / 1.37 ns | 2.28 / 1.05 ns | unchanged |

powerup gives no pulse before vok at any corner, a longest pulse 0.603 % over the settled one and x at most 1.782 V. drv_hold draws 2.25 uA from vin while vdd is absent at tt, as before. iidle and iavg are limits at tt only, and iavg at ff_hot was 49.2 uA before the change. The sag bench runs at each corner's vin (2.4 V at tt, 1.7 V at ss_cold, 3.6 V at ff_hot), because the row sets only vsag.
