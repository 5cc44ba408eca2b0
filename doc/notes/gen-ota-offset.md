# Systematic offset of the clamp OTA in bort_gen

gen_op at ff_hot with vin 1.7 V read x 5.3 mV below vout with an OTA of L 2 devices and pfet_01v8_lvt load diodes. That is 1% of the resistor current at 1.7 V.

The load diodes sat near vdd − 0.45 V while g sat at 0.74 V, and the OTA's gain of about 130 turned the 0.85 V drain difference into the offset. The input pair was lengthened to L 4 and the loads were changed to pfet_01v8, whose higher threshold brings the diode node closer to g. x now sits within 2.6 mV of vout in every gen_op case. At vin 1.7 V it reads 0.4 mV at tt, −1.0 mV at ff_hot and 2.1 mV at ss_cold.
