# Setup slack of the hold latches

## Failure
The first flow run reported a worst setup slack of 0.0000 ns at both the slow and the fast corner (run: `bash flow/run.sh build/flow`), which would meet flow_setup with no margin.

## Cause
The code reaches each latch while it is transparent, so OpenSTA times the path through the latch and lets it borrow time. It then prints a slack of exactly 0 at the latch's D pin and reports the margin as time borrowing (slow: 69.87 ns borrowed of 79.51 ns allowed). The worst-slack query returns those zeros, and the margin left before the latch closes is not in it.

## Fix
flow/report.tcl writes every path of both corners, and scripts/flow_report.tcl takes the borrow still allowed (79.51 - 69.87 = 9.64 ns at slow) as the setup slack of a borrowing latch, or the printed slack where it is negative. The worst setup slack is then 9.63 ns, set by the latch at slow, and the paths on to t_out have 10.12 ns at slow and 11.44 ns at fast. The 5 % derate moves the setup slack by 0.05 ns, checked once against the SDC without it.
