# Ton at ff_hot with the trim at its top code

## Failure
The ton_trim bench at ff_hot solved code 15, the top of the array, and gave ton_err_pct of -10.24, -9.83, -9.15, -8.01 and -6.78 % at vin 1.7, 2.0, 2.4, 3.0 and 3.6 V, against the specification's ±8 %. At code 8 the same corner gives Ton 25.7 % short at 2.4 V (ton_mid_ns 34.36 against 46.25 ns). At ss_cold the solved code is 1, one code from the bottom, and the errors lie between -4.04 and +5.57 %.

## Cause
The trim array spans 0.74 to 1.26 of its centre, so it can correct a corner that runs up to about 26 % slow or fast. At ff_hot the res_high_po resistor and the MIM units run low together by more than the 21 % the plan counted on, and the comparator trips earlier there, so the corner needs about +35 %, while ss_cold needs about -26 %. A span of 1.83 does not fit in 16 codes whose step is held to 3.5 % at typical.

## Status
Open, on the pending list. No fix has been tried yet. The candidates are a resistor of a width whose corner spread partly cancels the MIM's, a ramp centred off the middle code (which ton_typ at code 8 forbids beyond about 1 %), and a fifth trim bit, which the four trim pins do not allow.
