# Clamp phase margin of bort_gen

The clamp bench at tt showed 36 degrees at vin 1.7 V and 39 degrees at 3.6 V with the first compensation, a 100 fF Miller capacitor and a 190 kOhm nulling resistor around an OTA with a 1 uA tail. A larger capacitor (200 fF) made vin 3.6 V worse, at -4 degrees.

Above the nulling zero the loop gain flattens at about gm(OTA)·(Rz − 1/gm(MS)). With gm of the OTA near 8.5 uS that plateau sat above unity at 2.9 uA, so the crossing moved out to the poles of the OTA's load mirror and of x, near 20 to 30 MHz. The nulling resistor cannot drop below 1/gm of MS at 0.6 uA (about 120 kOhm), so the OTA's gm had to come down instead.

The tail was halved to 0.5 uA, each input device got a 190 kOhm res_high_po source resistor, and the load diodes were shrunk to W 0.5, L 2 to raise the mirror pole. gm of the OTA is now 3.9 to 4.8 uS and Rz is 170 kOhm. The clamp bench reads 64 to 86 degrees at every corner and both ends of vin, with the crossing between 2.3 and 3.5 MHz.

The mismatch round later lengthened MS and MC to L 12 and the OTA loads to W 1, L 4, and moved the compensation to a 200 fF capacitor with a 420 kOhm nulling resistor. The clamp bench then read 70 to 96 degrees with the crossing between 1.05 and 1.62 MHz (see gen-mismatch.md).
