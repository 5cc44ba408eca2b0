# Cascode bias of the ramp mirror in bort_gen

With the PMOS cascode gates on a fixed bias (a pfet_01v8_lvt diode at 0.5 uA), gen_op at ff_hot with vin 1.7 V put the mirror's input cascode 152 mV into triode, and at ss_cold with vin 3.6 V left the mirror mains only 18 mV above saturation. The copy error reached 1.4% at ff_hot and 1.5% at tt with vin 3.6 V while the mains were L 2.

The window between the two limits shrinks with the 4.8:1 current range, and the two ends fall at opposite corners, so no size of the fixed diode served both. A self-biased variant (a resistor between the main gates and the cascode gates) was also run. Its drop grows with the current, so at 0.6 uA the mains had only 0.17 V and the copy error at tt with vin 1.7 V was 1.9%.

The bias diode is now fed by a quarter-size twin of MS on g, so vpc follows the ramp current. The mains are L 4 and the cascodes are W 8, L 1. gen_op reads at least 25 mV of saturation margin on every listed device at all three corners and both ends of vin, and a copy error of at most 0.66%.
