# Clamp phase margin of bort_gen

The clamp bench at tt showed 36 degrees at vin 1.7 V and 39 degrees at 3.6 V with the first compensation, a 100 fF Miller capacitor and a 190 kOhm nulling resistor around an OTA with a 1 uA tail. A larger capacitor (200 fF) made vin 3.6 V worse, at -4 degrees.

Above the nulling zero the loop gain flattens at about gm(OTA)·(Rz − 1/gm(MS)). With gm of the OTA near 8.5 uS that plateau sat above unity at 2.9 uA, so the crossing moved out to the poles of the OTA's load mirror and of x, near 20 to 30 MHz. The nulling resistor cannot drop below 1/gm of MS at 0.6 uA (about 120 kOhm), so the OTA's gm had to come down instead.

The tail was halved to 0.5 uA, each input device got a 190 kOhm res_high_po source resistor, and the load diodes were shrunk to W 0.5, L 2 to raise the mirror pole. gm of the OTA is now 3.9 to 4.8 uS and Rz is 170 kOhm. The clamp bench reads 64 to 86 degrees at every corner and both ends of vin, with the crossing between 2.3 and 3.5 MHz.

The mismatch round later lengthened MS and MC to L 12 and the OTA loads to W 1, L 4, and moved the compensation to a 200 fF capacitor with a 420 kOhm nulling resistor. The clamp bench then read 70 to 96 degrees with the crossing between 1.05 and 1.62 MHz (see gen-mismatch.md).

## Measurement from outside the cell
The clamp bench first broke the loop at g with Tian's method, on a 0 V source and a 0 A source placed inside bort_gen. Those ideal elements cannot pass LVS and do not exist in an extracted netlist, so they were taken out, and the OTA output now drives g directly.

The bench now puts an ac source on vout and reads the closed-loop response H = v(x)/v(vout). x follows vout with H = L/(1 + L), so it reports L = H/(1 − H). This treats the OTA's two inputs as exact opposites. They are not quite, because only the x side passes the pole of the diode load (da), and because the gate-drain capacitance of MINN feeds vout forward to g. The ratio of the two paths, computed from both runs of the same deck, is 0.993 at 1 MHz and 0.970 at 2 MHz in magnitude at tt, vin 3.6 V, with the vout path leading by 0.5 to 0.9 degrees. At ss_cold it leads by 3.6 to 7.3 degrees. The vout method therefore reads somewhat high, by at most 6 degrees here, and its crossing is higher at ss_cold.

| corner, vin | probe at g | H/(1 − H) | difference |
|---|---|---|---|
| tt, 1.7 V | 75.8 deg, 1.07 MHz | 77.3 deg, 1.06 MHz | +1.5 deg |
| tt, 3.6 V | 94.8 deg, 1.63 MHz | 96.9 deg, 1.60 MHz | +2.1 deg |
| ss_cold, 1.7 V | 77.8 deg, 1.04 MHz | 81.1 deg, 1.10 MHz | +3.3 deg |
| ss_cold, 3.6 V | 94.9 deg, 1.59 MHz | 100.8 deg, 1.90 MHz | +6.0 deg |
| ff_hot, 1.7 V | 69.0 deg, 1.07 MHz | 70.4 deg, 1.06 MHz | +1.4 deg |
| ff_hot, 3.6 V | 86.7 deg, 1.59 MHz | 88.2 deg, 1.56 MHz | +1.5 deg |

Both columns are from the schematic with the kicked cascode bias, in one deck that ran both methods while the probe was still in the cell (`signoff sim signoff/bort.toml clamp --corner C --at vin=1.7,3.6 --schematic`, with that deck in place of the clamp bench). The least margin, 70.4 degrees at ff_hot with vin 1.7 V, leaves about 19 degrees above the specification's 50 degrees even after the largest difference seen is taken off.

## Later changes
The OTA tail went to 0.75 uA for start-up on the extracted layout, which raises the crossing to 1.0 to 2.3 MHz. The clamp bench now reads 69.6 / 89.3 deg at tt, 73.0 / 86.1 deg at ss_cold and 63.5 / 81.7 deg at ff_hot (vin 1.7 / 3.6 V) on the extracted bort_gen, and 74.1 / 94.7, 75.3 / 77.3 and 67.3 / 87.2 deg on the schematic (`signoff sim signoff/bort.toml clamp --corner C --at vin=1.7,3.6`, with `--schematic` for the second set). The extracted least margin, 63.5 deg, is 13.5 deg above the specification's 50 deg, more than twice the largest difference between the two methods seen above.
