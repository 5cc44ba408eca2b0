# Ramp current mismatch of bort_gen

The first cut of bort_gen read an iramp sigma over mean of 6.7% at tt with vin 1.7 V in a 30-sample gen_op run, against a budget of 1.5% for the generator. The samples split it into 6.9% in the ratio of iramp to the resistor current and 10.2 mV of sigma in x less vout (2.0% at 1.7 V).

The kit gives mismatch only as a threshold shift of A/sqrt(W·L) a device, with A = 8.2 mV·um for nfet_g5v0d10v5, 10.9 mV·um for pfet_01v8_lvt and 5.9 mV·um for pfet_01v8. MS and MC (W 4, L 2) ran at a gm/Id of 16.6 at 0.6 uA, which turns their 4.1 mV pair difference into 6.8%. The mirror (W 4, L 4) ran at a gm/Id of 10, giving 3.9%. The clamp offset came mostly from the W 0.5, L 2 load diodes of the OTA, whose 8.3 mV pair difference refers to the input almost one to one because the degenerated pair has about the same transconductance as the loads.

MS, MC and the quarter twin MB were lengthened to L 12, which lowers gm/Id to 9.4 and moves g up by about 0.2 V at ss_cold with vin 3.6 V. The mirror mains were widened to W 8, L 8 and the OTA loads to W 1, L 4. The larger gate area at g needed a 200 fF Miller capacitor and a 420 kOhm nulling resistor, and MBc was lengthened to L 11 to keep MS and MC out of triode at ff_hot with vin 3.6 V. A 90 kOhm resistor between the ibias pin and MIB raises the g hold level to the working level of the longer MS, so start-up no longer slews g.

| vin | iramp sigma/mean | MC to MS and mirror | x less vout |
|---|---|---|---|
| 1.7 V | 2.24% | 2.26% | 4.0 mV |
| 3.6 V | 1.10% | 1.08% | 4.0 mV |

The row is met at 3.6 V and still missed at 1.7 V. Further area is limited by start-up. The mirror gate is pulled from vdd at enable (the cascodes are off while en is low), and with mirror mains of W 6, L 12 the gen_settle figure at ss_cold and ff_hot with vin 1.7 V went above 1 us. MS and MC at W 6, L 20 (0.95% predicted at 1.7 V) put about 0.5 pF on g, which left 36 to 44 degrees of clamp margin with the 100 fF Miller capacitor and 1.7 to 2.2 us of settling. Keeping the MC branch and the mirror biased while en is low would remove the mirror's slewing and allow more area there.
