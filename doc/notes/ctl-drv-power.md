# Logic and driver current over budget

The first sizing of bort_ctl and bort_drv drew about 8.6 uA at tt and vin 3.6 V in ctl_timing, averaged over five retriggers 100 ns apart with the load's own charge (200 fF times vin per pulse) removed. The budget for these blocks is 5 uA. A copy of bort_ctl with a separate supply for each group showed the latch and q (1.3 uA, mostly the shifter's input gates and wires), the comparator enable with its 25 fF load (0.6 uA), the hold-off node with a pfet of l 4 gated by q (0.4 uA) and the 1.5 ns trigger delay chain of l 1 inverters (0.36 uA). On the vin side, the shifter's contention and the output stage's shoot-through dominated, and the output stage's size mattered less than the shifter's load width.

The fixes were these. The shifter became w 2 pull-downs against w 0.5 loads, and the output buffer became 2/1 then 6/3. The latch, q and comp_en gates were narrowed. The hold-off node's long pmos now has its gate at ground, behind a minimum pmos switched by q, and its capacitor was removed. The trigger delay chain was removed, because the arm latch already ends the set pulse once ready falls (0.6 to 1.3 ns over the corners). The sense load became two l 20 devices in series, which brought the quiet vin current from 0.25 to 0.12 uA at tt.

ctl_timing now reads 4.89 uA at tt and vin 3.6 V, of which 0.13 uA is quiet current (mostly the sense load). The cost is a slower rising output at vin 1.7 V (q_out_rise_ns 2.47 at tt and 3.08 at ss_cold).
