# Ton over temperature with the code held

A part is trimmed once at one temperature, so Ton must hold its code-8 width from −20 to 85 C. The ton_temp bench fires one pulse at −20, 27 and 85 C in one deck and prints ton_temp_pct, the worse of the two ends against 27 C, signed. The row review_ton_temp holds it within ±3 % at vin 1.7, 2.4 and 3.6 V at tt.

| vin | −20 C | 85 C |
|---|---|---|
| 1.7 V | −4.31 % | +6.86 % |
| 2.4 V | −3.96 % | +6.43 % |
| 3.6 V | −3.46 % | +5.76 % |

The figures are from `signoff sim signoff/bort.toml ton_temp --corner tt --at vin=1.7,2.4,3.6`, extracted core, with the generator of this round (matching changes of the mirror and the OTA loads, see Ramp current mismatch of bort_gen).

## Where the drift sits
One pulse at vin 1.7 V was rerun by hand from that run folder at 27 and 85 C, with a 0 V source in the ramp current and the ramp, rst, trip and q written out.

| part of the pulse | 27 C | 85 C | change |
|---|---|---|---|
| width | 105.93 ns | 113.20 ns | +6.86 % |
| release to the ramp's crossing of vref | 104.12 ns | 111.95 ns | +7.52 % |
| crossing to the end of out | 3.54 ns | 2.94 ns | −0.61 ns |
| mirror output current | 0.6912 uA | 0.6697 uA | −3.10 % |
| charge over volt on the ramp (I·t/ΔV from 30 ns after release) | 139.6 fF | 145.5 fF | +4.24 % |

The generator's part was taken on its own with the ramp held at 0.25 V, on the schematic at tt with `option temp` in the deck. The mirror output falls by 3.22 % at 85 C and rises by 2.23 % at −20 C at vin 1.7 V, and by 3.30 % and 2.24 % at 3.6 V. That is the resistor alone: res_high_po's tc1 of 0.514e-3 and tc2 of 1.22e-6 per K from 30 C give +3.36 % from 27 to 85 C. The mirror ratio moves by 0.03 %, x less vout by 0.27 mV (0.05 % at vin 1.7 V) and SWEN's drop by 0.4 mV (0.08 %).

The other half sits on the ramp node. The ramp cell alone reads 108.36, 108.42 and 108.48 fF at −20, 27 and 85 C (`signoff sim signoff/bort_cross_drawn.toml ramp_cap --corner tt --at temp=-20,27,85`). The comparator's input charge grows from 2.60 to 2.68 and 2.83 fC (cin 26.0, 26.8 and 28.3 fF), and its delay on the 4.5 mV/ns ramp falls from 2.36 to 1.95 and 1.26 ns (`signoff sim signoff/bort.toml comp_delay --corner tt --at temp=-20,27,85`). Those account for about 1.4 fF of the 5.9 fF that the ramp appears to gain at 85 C. The remaining 4.5 fF or so behaves like a current of about 26 nA drawn from the ramp at 85 C (3.9 % of 0.67 uA), which points to leakage of the off devices on the ramp node, in the ramp cell or at the comparator's input, rather than to capacitance. The end path shortens by 0.6 ns, which works against the rest.

## Compensation in the generator
The kit offers no resistor with a negative temperature coefficient that ngspice carries, res_xhigh_po being ruled out. Every other body (diffusions, wells, metals, res_generic_po) has a larger positive tc1 than res_high_po. The generator would have to add a correction that is proportional both to the resistor current and to the temperature, and three ways of doing it were run on the generator alone (schematic, tt, vin 1.7, 2.4 and 3.6 V, ramp held at 0.25 V, iramp at 85 and −20 C against 27 C):

| attempt | 1.7 V | 2.4 V | 3.6 V |
|---|---|---|---|
| none | −3.22 / +2.23 % | −3.31 / +2.27 % | −3.30 / +2.24 % |
| 1: pfet_01v8 W 2, L 0.5 beside XMpo on pa, in weak inversion | −2.86 / +2.05 % | −2.08 / +1.67 % | +0.69 / +0.24 % |
| 1: the same at W 8 | −2.61 / +1.96 % | −0.69 / +1.02 % | +6.38 / −2.42 % |
| 2: the lowest resistor segment replaced by a pfet_01v8 W 0.6, L 1.2 in triode, gate on vss | −1.47 / −0.02 % | −2.04 / +0.80 % | −2.47 / +1.37 % |
| 2: the same at W 1, L 1.2 | −1.97 / +0.51 % | −2.39 / +1.13 % | −2.70 / +1.58 % |
| 3: that segment as a pfet_g5v0d10v5 W 2, L 1 | −2.13 / +0.41 % | −2.47 / +1.00 % | −2.71 / +1.43 % |

The device beside the mirror output follows an exponential of temperature, as intended, but its share of the current grows with the current, so it overcorrects at vin 3.6 V long before it corrects 1.7 V. A MOS segment in the resistor has the needed negative coefficient only near threshold, where its resistance also moves with the voltage across it. It removes less than half of the resistor's drift and moves Ton at 27 C by −0.9 % at 1.7 V and +2.0 % at 3.6 V. None of the three brings the row within ±3 %, even before the 3.6 % that the ramp node adds at vin 1.7 V, so none was kept.

What would work is a second resistor of a larger coefficient (a well or diffusion resistor of about 0.36 times the main one), clamped to vout by a second OTA, with its current subtracted at the mirror's input. That is a second clamp loop with its own start-up, mismatch and area, which was not attempted here.
