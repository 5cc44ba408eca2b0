# Power-up with vref arriving with vdd or after it

## Failure
The supply detector compares vdd/3 with vref. A vref that rises with vdd, as an on-chip reference does while its own supply comes up, stays under vdd/3 at any vdd, so the detector let the one-shot run from vdd 0.90 V. With vin at 2.4 V, vdd ramped from 0 over 10 us, en tied to vdd, and vref and ibias rising in proportion with vdd, the first triggered pulse came at vdd 1.49 V and lasted 1.05 us, 22 times the settled width (`signoff sim signoff/bort.toml powerup --corner tt --at vreframp=1`, schematic bort_ctl and bort_drv, extracted core). With vref held at 0 V until vdd was up and then ramped over 5 us, vok also rose at vdd 0.90 V, and 14 of 21 pulses differed from the settled width, the longest by +41 %.

## Fix
bort_ctl now also requires vref to pass an absolute threshold, that of a wide lvt nfet (8/0.5) against a weak load of three lvt pfets of l 20. Its output holds vokb high, so vok, the run latch and the driver's hold treat an absent vref as vdd out of range. The threshold is 0.39 V at tt, 0.45 V at ss_cold and 0.33 V at ff_hot (DC sweep of the detector alone), well under vref's 0.5 V, and the branch draws about 0.15 uA. Any order of vdd and vref is then held off until vref is present, and the 2 us hold-off runs from there. A vref lost during operation ends the pulse and restarts the hold-off in the same way.

The powerup bench takes `vreframp` 0 (vref and ibias steady), 1 (vref and ibias rising with vdd) and 2 (vref rising over 5 us after vdd is up). case_powerup, case_powerup_longest and case_powerup_x hold case 0, and case_powerup_vref and case_powerup_vref_longest hold cases 1 and 2, at every corner.

## Attempts
1. A regular pfet load (three of 0.42/20). Its current collapses at low vdd while the wide nfet still conducts in weak inversion, so with vref rising with vdd the detector passed vref as present from vdd 0.75 V (vref 0.21 V). At tt the one-shot then ran from vdd 0.83 V and the first pulse was again 22 times the settled width.
2. An lvt pfet load, which keeps ahead of the nfet at low vdd. A DC sweep of the detector alone with vref at 0.278·vdd releases at vdd 1.28 V at tt, 1.39 V at ss_cold and 0.96 V at ff_hot. In the powerup bench case 2 is clean at tt and ss_cold, and case 1 at ss_cold. Case 1 leaves one pulse 2.8 % short at tt. At ff_hot the threshold is only 0.33 V and vref reaches it at vdd 1.0 V, so case 1 gives 4 pulses that differ, the longest +35 %, and case 2 gives 4 pulses 5.2 % long in the 2 us after the hold-off.

| case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1, enable_bad / longest | 1 / 0 % | 0 / 0 % | 4 / +35.3 % |
| 2, enable_bad / longest | 0 / +0.8 % | 0 / +0.1 % | 4 / +5.2 % |

Runs: `signoff sim signoff/bort.toml powerup --corner C --at vreframp=1,2`, schematic bort_ctl and bort_drv, extracted core.

## What remains
No ratio of vdd and vref can tell a vref rising in proportion with vdd from a settled one, so case 1 needs an absolute level on vdd itself, near 1.45 V at every corner, and a MOS threshold spreads too far over the corners for that (0.33 to 0.45 V here). The two ff_hot cases stay on the pending list.

## Review of the change
A fresh review of the detector worked the cases below on the schematic bort_ctl with the extracted core, and the findings are taken as they stand.

- The threshold falls with temperature and with vdd. With vref rising with vdd to a final vdd of 1.62 V at 85 C, vok rises at vdd 0.81 V or less at ff, tt and ss, and the first pulse is 1.19 us at ff (+5805 %), 1.34 us at tt (+2655 %) and 1.04 us at ss (+662 %), which at vin 3.6 V would take the coil to 70 to 387 mA. The row case_powerup_vref_hot holds this case and is pending.
- Power-down with vref falling in proportion with vdd (ff, 85 C, vdd 1.62 V to 0 over 10 us, vin 3.6 V): vok falls only at vdd 0.585 V, and the pulses at vdd 1.25 to 1.0 V are 22 % to 1390 % long. No bench of the project holds this case yet.
- vref rising after vdd over 20 us instead of 5 us: pulses 8 % short at tt and up to 19 % short at ff_hot while vref passes from the threshold to 0.5 V. The pulses are short, so the coil is safe.
- No fault was found in the threshold's margin with mismatch (0.4645 to 0.4765 V over 12 samples at ss, -20 C, vdd 1.98 V, 23.5 mV under 0.5 V at worst), in the comparator's kick on vref through the pin's 1 kOhm (vref within 0.494 to 0.501 V, vok and run undisturbed), or in chatter with vref falling slowly through the threshold.

The review proposes a maximum on-time in bort_ctl that resets the latch about 250 to 300 ns after it is set, whatever the state of the supplies, which bounds the coil current in every case above, and a hold-off gated by the generator's own settling instead of a fixed 2 us. Neither was built in this round.
