# The view and the ramp's series resistor

## Failure
In the CI run of commit 96fe533 the model bench stopped at every corner with "the paths add up to -3.85e-10 s, and the view needs a positive delay". The series resistor of bort_ramp lets the comparator see the array plus I·Rs, so the ramp node crosses vref about Rs·C early, and the capacitance fit returned an advance of -3.18 ns at tt (-3.98 ns at ss_cold, -2.50 ns at ff_hot). Added to the comparator delay and the start and end paths, the view's delay came out negative, and its RC delay cannot be. model_agree and review_model_ton gave no value, and the fault gen_segment_short, which aims at review_model_ton, could not be judged.

## Fix
The view has a parameter rs, and its threshold compares V(ramp) + I·rs with vref. blocks::lead takes a negative advance as rs = -advance/c and leaves a positive one in the delay. A first version gated the I·rs term with the output, as the ramp's charging is gated. At the pulse's end the term then fell with the output, the threshold returned below vref and the drive rose again, which made the view 3.6 % long at tt. In the circuit the mirror current flows on between pulses, so the term is not gated.

`signoff sim signoff/bort.toml model --corner tt,ss_cold,ff_hot --at vin=1.7` (extracted core): model_agree +0.83 / +1.00 / +0.66 % at tt / ss_cold / ff_hot (tt 114.31 ns against 113.37 ns), review_model_ton +2.97 % at tt. The vin 2.4 and 3.6 V points and the fault run were not made after the fix.

## History deck
The same CI run lost the history bench at ff_hot, vin 1.7 V, with a time step too small at the second trigger's edge. The trigger's time was taken from the measured end of the first pulse, unaligned, and its breakpoint fell next to a time point. It is now rounded up to a 10 ps grid, and `signoff sim signoff/bort.toml history --corner ff_hot,tt --at vin=1.7` runs (+1.20 % and +1.55 %).
