# Run time of the whole circuit with the routed latches

## Failure
The routed bort_trim is simulated transistor by transistor in every whole-circuit bench. The first routed netlist held 148 transistors (four dlxtn_1, three clkbuf_1 on q, and a clkdlybuf4s15_1 on each of the eight ports) on top of the 267 of the rest, and the Ton deck at tt and vin 1.7 V took 28.2 s of CPU against 18.1 s without bort_trim.

## Cause
The Ton decks step at 20 ps over the whole run, so the number of time points does not change, and the time follows the number of devices. The port buffers, which the flow adds by default, were 64 of the 148 transistors.

## Fix
DONT_BUFFER_PORTS is set in flow/config.mk, which leaves 84 transistors, and the latches drive the ramp's switch gates directly. The same deck then took 24.4 s against 17.7 s without bort_trim. The four latches and the tree are the smallest that the kit's cells give (dlxtn_1 is the smallest latch, at 18 transistors), so about 6.7 s a run, or 38 %, remains and is over the few seconds that were aimed for.

The times are user CPU seconds of `ngspice -b run.sp` on the decks that `signoff sim signoff/bort.toml ton --corner tt --at vin=1.7` wrote, with the start-up file of that run, each pair run side by side on the shared machine.
