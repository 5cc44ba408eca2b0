# Supply current of the hold latches' clock tree

## Failure
With the first routed bort_trim in the whole circuit, iavg at tt and vin 3.6 V rose from 38.64 to 40.33 uA, over its 40 uA limit (`signoff sim signoff/bort.toml power --corner tt --at vin=3.6`, extracted core with bort_ctl and bort_drv as schematics). iidle stayed at 16.96 uA.

## Cause
The stock flow builds a clock tree on q of three clkbuf_8, and q toggles twice every pulse. The routed netlist alone, with q pulsed every 100 ns at 1.8 V, drew 1.60 uA from vdd, and 0.27 uA with the tree taken out by hand (the latches' own clock inverters). The tree was 1.33 uA of it.

## Fix
CTS_BUF_LIST is set to sky130_fd_sc_hd__clkbuf_1 in flow/config.mk. The tree keeps its shape (a root and two branches) and the routed netlist draws 0.60 uA in the same deck (build/qpower, ngspice on build/flow/bort_trim.spice with the tt header). Setting CTS_CLUSTER_SIZE to 4 or 8 did not remove the branches. Setup slack went from 9.63 to 9.71 ns and hold slack from 4.99 to 4.98 ns.
