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
