# Ramp capacitance of the Verilog-A view

## Failure
The first capacitance bench charged bort_ramp (code 8, bort_comp on the ramp) from an ideal current source at the currents of vin 1.7 and 3.6 V. It gave c = 144.87 fF at tt, and the view's Ton came out 2.87 % short of the transistors at vin 2.4 V (44.30 ns against 45.61 ns), from `signoff sim signoff/bort.toml model --corner tt --at vin=2.4 --samples 0` on the extracted core.

## Cause
In the core the ramp also carries the output of bort_gen's mirror, the drain of its output cascode and the wire to it. The ideal source left that capacitance out, about 5 fF or 3.5 % of the ramp.

## Fix
bort_gen itself charges the ramp in `benches/model_ramp.sp`, one generator at vin 1.7 V and one at 3.6 V, and the fit uses the currents that the resistor fit gives for those vin. The same run gives c = 149.89 fF and a Ton error of +0.38 % at vin 2.4 V. The worst error over the three corners and vin 1.7, 2.4 and 3.6 V is now +1.26 % (ss_cold, vin 1.7 V), see the Verilog-A view's reference, section Agreement with the transistors.
