# Routed trim latches in signoff

## Reading the netlist
signoff refuses a command bench that lists a cell and never reads `$SIGNOFF_NETLIST`, and the Icarus bench alone reads only the RTL. The logic bench therefore also plays the Icarus bench's first 60 vectors into the routed netlist that signoff gives it (build/flow/bort_trim.spice, included by `$SIGNOFF_NETLIST`), after a 200 ns supply ramp with q and the pins low. It takes the subcircuit's port order from that file, measures each output 8 ns after each step in ngspice at tt, and adds wrong codes to `failures` and outputs between 10 % and 90 % of vdd to `unknown_outputs`. With the planted fault the netlist part alone gave 23 failures in 61 checks.

## Failure
Once cells/bort.spice held Xtrim, a run of trim_hold at every corner stopped with `SIGNOFF ERROR: schematic of bort_trim: there is no file cells/bort_trim.spice` (`signoff sim signoff/bort.toml trim_hold --corner tt,ss_cold,ff_hot`). The same bench at tt alone ran.

## Cause
For a row with more than one corner, signoff checks that no cell of the bench is fed from a fixed supply, and reads each cell's ports from its schematic. The [library] pattern gives bort_trim the schematic cells/bort_trim.spice, which does not exist, because the routed netlist is built, not committed. Every whole-circuit row at every corner would have stopped the same way.

## Fix
The [[cell]] of bort_trim names build/flow/bort_trim.spice as its schematic as well as its netlist, so a schematic run simulates the same routed kit cells.
