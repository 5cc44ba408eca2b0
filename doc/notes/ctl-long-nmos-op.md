# Enable delay stack fails the ss operating point

The first enable settling delay in bort_ctl drained its timing node through five nfet_01v8 devices of w 0.42 l 20 in series. The ctl_timing bench at ss_cold (vin 1.7 and 3.6) stopped before the transient, because every operating-point method failed and all node voltages became NaN.

A deck holding only the precharge device and two of these transistors in series, with en low, fails the same way at ss_cold and solves at tt. A single w 0.42 l 20 device, a stack of w 0.42 l 8 or l 15, and a stack of w 0.55 or w 1 at l 20 all solve. The failure is therefore tied to the kit's w 0.42 l 20 model bin when the stack's inner nodes are held only by sub-threshold leakage at −20 C.

The stack is now seven devices of w 0.55 l 20 on the same 0.4 pF capacitor. en_ready_us reads 1.94 at tt, 2.38 at ss_cold and 1.81 at ff_hot, and every corner of ctl_timing runs.
