# Supply current of the hold latches' clock tree

## Failure
With the first routed bort_trim in the whole circuit, iavg at tt and vin 3.6 V rose from 38.64 to 40.33 uA, over its 40 uA limit (`signoff sim signoff/bort.toml power --corner tt --at vin=3.6`, extracted core with bort_ctl and bort_drv as schematics). iidle stayed at 16.96 uA.

## Cause
The stock flow builds a clock tree on q of three clkbuf_8, and q toggles twice every pulse. The routed netlist alone in ngspice at tt, with q pulsed high for 24 ns every 100 ns at 1.8 V and the supply current averaged over four periods against its idle value, drew 1.60 uA from vdd, and 0.27 uA with the tree taken out by hand (the latches' own clock inverters). The tree was 1.33 uA of it.

## Fix
CTS_BUF_LIST is set to sky130_fd_sc_hd__clkbuf_1 in flow/config.mk. The tree keeps its shape (a root and two branches) and the routed netlist draws 0.60 uA in the same deck. Setting CTS_CLUSTER_SIZE to 4 or 8 did not remove the branches. Setup slack went from 9.63 to 9.71 ns and hold slack from 4.99 to 4.98 ns.

## Whole circuit before and after
Each figure is from `signoff sim signoff/bort.toml BENCH --corner tt --at vin=1.7,2.4,3.6` (extracted core, bort_ctl and bort_drv as schematics), before Xtrim was placed and with the final netlist (clkbuf_1 tree, no port buffers). pulse_count was 4 at every vin in both.

| figure | vin 1.7 V | vin 2.4 V | vin 3.6 V |
|---|---|---|---|
| ton_err_pct, before | -4.413 | -1.390 | 4.403 |
| ton_err_pct, after | -4.420 | -1.405 | 4.377 |
| pulses width_err_pct, before | -4.396 | -1.375 | 4.882 |
| pulses width_err_pct, after | -4.404 | -1.398 | 4.841 |
| iidle_ua, before | 6.990 | 10.568 | 16.959 |
| iidle_ua, after | 6.990 | 10.568 | 16.959 |
| iavg_ua, before | 37.59 | 42.14 | 38.64 |
| iavg_ua, with the clkbuf_8 tree | 38.44 | 43.85 | 40.33 |
| iavg_ua, after | 37.91 | 42.78 | 39.27 |

The iavg row holds at vin 3.6 V only.
