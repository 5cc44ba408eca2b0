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

### Attempts at ss_cold
Probing the sag bench at ss_cold showed that the hold's load is not the only delay. With vdd sagged to 0.9 and 1.0 V, vok fell 676 and 340 ns after the pulse started, and out fell 190 and 184 ns after vok. With vdd at 0.8 V, vok fell only after about 1.9 us (a 6 us run). At these supplies the detector's pair passes tens of nanoamperes, so its output vo needs hundreds of nanoseconds to leave the 20 fF that holds it, and the first inverter of vok barely conducts at 0.8 V, ss, −20 C. Three repairs were tried on both cells together (`signoff sim signoff/bort.toml sag --corner C --at vsag=0.8,0.9,1.0,1.1`, schematic ctl and drv, sag_pulse_ns at 0.8 / 0.9 / 1.0 / 1.1 V):

| attempt | ss_cold | tt | ff_hot |
|---|---|---|---|
| design kept | over 1 us / 862 / 521 / 376 ns | 158 / 189 / 149 / 85 ns | 14 / 15 / 22 / 36 ns |
| 1: fast sag path in bort_ctl, vok coupled onto fg | over 1 us / 151 / 454 / 303 ns | | |
| 2: as 1 with vh held longer and lvt vok inverters | 23 / 21 / 157 / 132 ns | 13 / 14 / 15 / 16 ns | no pulse |
| 3: as 2 with the first vok inverter as designed, drop pulling vok down | 16 / 22 / 448 / 300 ns | | |

In every attempt bort_drv got a second 100 fF MIM from vok to fg, so that the fall of vok adds to the fall of vdd on the gate of the fast pull-up. The fall of vdd alone leaves that pmos with 0.76 V of gate drive at vin 1.7 V, below its threshold at ss, −20 C.

The fast sag path in bort_ctl holds the earlier vdd on a MIM (vh) through a long pmos, and an lvt pmos with its gate on vdd and its source on vh pulls a node (drop) high when vdd falls by more than its threshold. drop turns on an nmos that grounds vo. In attempt 1, vh (55 fF through one L 20 device) fell to 1.55 V during the 10 ns fall to 1.0 V, so drop reached only 0.14 V. At 0.8 V vo was grounded at once, but vok stayed at 0.8 V for 900 ns because of the first inverter. Attempt 2 held vh on 100 fF through two L 20 devices in series and made the first pmos of the vok inverters lvt (W 0.84, L 0.35) and the second nmos lvt (W 0.84). It met 250 ns at ss_cold and tt, but at ff_hot no pulse was fired. The detector's output rests at only 1.14 V with vdd at 1.98 V, which leaves an lvt pmos on, so vok stayed low and run never rose. Attempt 3 went back to the first inverter as designed and let drop pull vok down directly. The sags to 1.0 and 1.1 V are then not deep enough for the fast path (0.62 and 0.52 V against an lvt threshold near 0.6 V at ss, −20 C) and the pair is as slow as before.

None of the three closed the row at every corner, so the cells are as they were and case_vdd_sag stays on the pending list at ss_cold. A repair needs either a fast path that trips on a 0.5 V fall at ss, −20 C without tripping on the 0.36 V between the ends of the vdd range at ff, 85 C, or a detector whose output swings rail to rail, so that an lvt first inverter can be used. Neither was tried. Note also that the sag bench runs at each corner's vin (2.4 V at tt, 1.7 V at ss_cold, 3.6 V at ff_hot), because the row sets only vsag.
