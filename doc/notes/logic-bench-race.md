# Logic bench races at q's edges

## Failure
The first Icarus bench of bort_trim counted 574 failures in 2731 checks, all in its random part. Each was a step in which the code moved and q rose together, and the latch and the reference model took different codes (run: `iverilog -g2012 -o main.vvp rtl/bort_trim.sv benches/logic/bort_trim_tb.sv && vvp -n main.vvp`, in build/logic).

## Cause
In a zero-delay simulation a code that moves in the same time step as q rises is a race, which the scheduler settles one way for the latch and the other way for the reference. The RTL was not at fault.

## Fix
The random part now either toggles q or moves the code in a step, never both, and the reference takes the code as it stood before q rose. This is the timing that the flow's SDC sets, where the code moves no sooner than 5 ns after q rises and no later than 10 ns before the next rise. The bench then gave 0 failures in 2731 checks. A code moved on q's edge in silicon is an asynchronous case, which the whole-circuit case_trim_hold keeps well away from.
