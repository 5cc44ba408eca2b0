# Ramp current mismatch of bort_gen

The first cut of bort_gen read an iramp sigma over mean of 6.7% at tt with vin 1.7 V in a 30-sample gen_op run, against a budget of 1.5% for the generator. The samples split it into 6.9% in the ratio of iramp to the resistor current and 10.2 mV of sigma in x less vout (2.0% at 1.7 V).

The kit gives mismatch only as a threshold shift of A/sqrt(W·L) a device, with A = 8.2 mV·um for nfet_g5v0d10v5, 10.9 mV·um for pfet_01v8_lvt and 5.9 mV·um for pfet_01v8. MS and MC (W 4, L 2) ran at a gm/Id of 16.6 at 0.6 uA, which turns their 4.1 mV pair difference into 6.8%. The mirror (W 4, L 4) ran at a gm/Id of 10, giving 3.9%. The clamp offset came mostly from the W 0.5, L 2 load diodes of the OTA, whose 8.3 mV pair difference refers to the input almost one to one because the degenerated pair has about the same transconductance as the loads.

MS, MC and the quarter twin MB were lengthened to L 12, which lowers gm/Id to 9.4 and moves g up by about 0.2 V at ss_cold with vin 3.6 V. The mirror mains were widened to W 8, L 8 and the OTA loads to W 1, L 4. The larger gate area at g needed a 200 fF Miller capacitor and a 420 kOhm nulling resistor, and MBc was lengthened to L 11 to keep MS and MC out of triode at ff_hot with vin 3.6 V. A 90 kOhm resistor between the ibias pin and MIB raises the g hold level to the working level of the longer MS, so start-up no longer slews g.

| vin | iramp sigma/mean | MC to MS and mirror | x less vout |
|---|---|---|---|
| 1.7 V | 2.24% | 2.26% | 4.0 mV |
| 3.6 V | 1.10% | 1.08% | 4.0 mV |

The row is met at 3.6 V and still missed at 1.7 V. Further area is limited by start-up. The mirror gate is pulled from vdd at enable (the cascodes are off while en is low), and with mirror mains of W 6, L 12 the gen_settle figure at ss_cold and ff_hot with vin 1.7 V went above 1 us. MS and MC at W 6, L 20 (0.95% predicted at 1.7 V) put about 0.5 pF on g, which left 36 to 44 degrees of clamp margin with the 100 fF Miller capacitor and 1.7 to 2.2 us of settling. Keeping the MC branch and the mirror biased while en is low would remove the mirror's slewing and allow more area there.

## Shares at vin 1.7 V after the drawing

ton_sigma read 3.21 % at vin 1.7 V and 1.98 % at 3.6 V on the extracted core (30 samples at tt, code 8). The generator's part was split by device with the gen_share bench, which moves each device's threshold by 1 mV in turn and scales the change of the ramp current by the kit's sigma for that device (`signoff sim signoff/bort.toml gen_share --schematic --corner tt --at vin=1.7,3.6`, schematic). Only the sink and twin, the mirror mains and the clamp's pair and loads matter. SWEN's drop gives 0.05 %, and every other device less.

| devices | share each, first drawing, vin 1.7 / 3.6 V | share each, now |
|---|---|---|
| XMs, XMc (W 6, L 12) | 0.99 / 0.48 % | 0.99 / 0.48 % |
| XMpa, XMpo | 1.08 / 0.54 % (W 8, L 8) | 0.77 / 0.39 % (W 11.3, L 11.3) |
| XMlda, XMldo | 0.79 / 0.17 % (W 1, L 4) | 0.57 / 0.12 % (W 1.4, L 5.6) |
| XMinp, XMinn | 0.29 / 0.06 % | 0.29 / 0.06 % |
| generator, root sum of squares | 2.40 / 1.06 % | 2.00 / 0.89 % |

The clamp's offset at x is 6.0 mV sigma (loads 4.0 mV each, the pair 1.5 mV each), not the 13 mV that a fit of the two vin values suggests. The rest of the part that grows at low vin is the sink, twin and mirror, which run nearer weak inversion at 0.72 uA than at 3.5 uA, so their gm/Id is about twice as high (1.03 against 0.50 % per mV for XMs). What the generator does not explain, about 2.1 % at vin 1.7 V, is the comparator's offset (6.97 mV sigma against vref, 1.4 %) and the ramp.

The loads were taken to W 1.4, L 5.6 at the same W/L, which keeps their overdrive and the OTA's window. Longer loads at the same width (W 1, L 8) gave 0.41 % each but put g within 106 mV of the OTA's top at ss_hot_low, vin 3.6 V (limit 150). The mirror mains were taken to W 11.3, L 11.3. A larger mirror gate slews longer from vdd after enable, so a bleed of about 0.2 uA (XMmb on the MIB diode, through the switch XMmz gated by enb) now holds pa near its working level while en is low. It adds about 0.2 uA to the vdd current while en is low.

Changes that were run and dropped, on the schematic unless marked (gen_share and `signoff sim signoff/bort.toml clamp|startup --schematic`, `signoff sim signoff/bort_cross.toml gen_op`):

| change | generator at 1.7 V | what failed |
|---|---|---|
| mirror mains pfet_01v8 (A 5.9 against 10.9 mV um) | 2.21 % | mirror ratio 0.883 and a saturation margin of −251 mV at ss_hot_low, vin 3.6 V |
| XMs, XMc W 4, L 18 | 1.71 % with the loads and mirror | saturation margin −107 mV at ss_hot_low, vin 3.6 V |
| XMs, XMc W 9, L 12 | 2.23 % | little gain, since gm/Id rises |
| mirror W 9.8, L 9.8 with no bleed | 1.93 % with XMs, XMc at W 7.32, L 14.64 | gen_alone_settle 1.05 us at tt, vin 1.7 V (extracted) |
| mirror W 16, L 16 with the bleed | 1.84 % | settle 1.50 us at ff_hot, vin 1.7 V |
| XMs, XMc W 7.36, L 14.64 with the bleed and the 11.3 mirror | 1.83 % | cross_gen_settle 1.03 us at ff_hot_high, vin 3.6 V (extracted) |
| half the degeneration (Rsp, Rsn L 100), 1.5 times Cc | 1.84 % | clamp_pm 60.0 deg at ss_cold, vin 3.6 V, from 79.5 |

On the extraction the kept change reads clamp_pm 64.1 deg worst (ff_hot, vin 1.7 V; `signoff sim signoff/bort.toml clamp --corner tt,ss_cold,ff_hot --at vin=1.7,3.6`), gen_settle 0.71 us worst (ss_cold, vin 3.6 V; same with startup), cross_gen_settle 0.92 us worst (ss_hot_high, vin 3.6 V; `signoff sim signoff/bort_cross_drawn.toml startup --at vin=1.7,3.6`), and the gen_op rows of signoff/bort_cross.toml unchanged within 3 mV.

The whole circuit was then run with `signoff sim signoff/bort.toml ton_trim --corner tt --samples 30 --at vin=1.7 -j 2` on the extracted core. The run was stopped after 17 of its 30 samples, which give a sigma over mean of ton_mid_ns of 3.26 % (mean 104.9 ns, nominal 105.93 ns). The row of at most 2.7 % is therefore still missed, and the generator alone cannot reach it within the clamp's phase margin, the settling rows and the OTA's window. With the comparator and the ramp near 2.1 %, the generator would have to come down to about 1.6 %, which needs the sink and twin near half their present share. That in turn needs either more gate area on g, which costs phase margin and settling, or a higher current density, which the window of g at ss_hot_low, vin 3.6 V does not allow.
