# Pulse history

This note probes the comparator's fourth drawing as it stood before its tail was grounded while off and its bias pin's track shielded; the note on a pulse soon after another gives that repair and today's figures.

A pulse that starts shortly after the previous one ended is longer than a lone pulse. The history bench fires a lone pulse, then a pair whose second trigger is placed so that the second pulse starts 40 ns after the first one ended, and prints history_pct, the second width over the lone width less one. It is run on the extracted core with bort_ctl and bort_drv as schematics.

| corner | vin | history_pct | run |
|---|---|---|---|
| tt | 1.7 V | 0.957 % | `signoff sim signoff/bort.toml history --corner tt -j 2 --at vin=1.7,3.6` |
| tt | 3.6 V | 0.618 % | same |
| ss_cold | 1.7 / 3.6 V | 0.224 / 0.111 % | `signoff sim signoff/bort.toml history --corner ff_hot,ss_cold -j 2 --at vin=1.7,3.6` |
| ff_hot | 1.7 / 3.6 V | 1.128 / 0.597 % | same |

The corner runs overlapped the change of the OTA loads, so they hold the generator of the first drawing or that change. With the larger ramp mirror and its bleed (see Ramp current mismatch of bort_gen) the same tt run reads 0.966 % and 0.623 %, within 0.01 points of the figures above.

## Where the extra width comes from
The pair was rerun by hand from the run folder at tt, vin 1.7 V, with the generator's x, g, pa, vpc, qo, vc and pm, the comparator's bias pin icomp, and the ramp written out. Aligned at the ramp's release, the two pulses differ as follows.

| node | before the second release | effect |
|---|---|---|
| x, g, pa, vc | within 0.03 mV | none |
| vpc, qo, pm | 0.8 to 1.0 mV low, recovering over about 500 ns | about 0.01 points |
| icomp | 6.5 mV low, 9.7 mV low 1 ns after release | about 0.75 points |
| comparator tail (off) | 214 mV high | about 0.2 points |

The second ramp falls 1.5 mV behind the first when the comparator's input joins it (about 5 ns after release) and a further 3.5 mV over the next 45 ns, while the icomp difference decays. The ramp slopes agree from 50 ns on, and the delay from the ramp's crossing to the end of the pulse is the same in both pulses to 1 ps. icomp is kicked down by 26 mV when the comparator turns off and recovers over a few hundred nanoseconds, which is the slow term. The comparator's tail rests at 0.12 V after a long off time and at 0.33 V 40 ns after a pulse, so its turn-on charge at the connect differs, which is the fast term.

Two runs of the same pair separated the terms. A 100 pF capacitor from icomp to vdd in the comparator's bias pin brought history_pct at tt, vin 1.7 V from 0.957 % to 0.215 %, and a 0 V source in the ramp current showed the mirror output of the two pulses within 0.35 nA of 0.72 uA from 5 ns after release onwards. A 100 pF capacitor from vpc to vdd instead brought it to 0.945 %. Both terms therefore sit in the comparator, and the generator's own recovery (vpc and the mirror's output cascode) accounts for about 0.01 points.

The ramp mirror's current flows on into the closed reset switch between pulses, so the mirror output stays at its working level. Only vpc moves, by about 1 mV through the output cascode's gate capacitance as the ramp rises and falls, and its effect on the width is two orders below the row's bound.
