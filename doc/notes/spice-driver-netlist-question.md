# ngspice driver waiting at a netlist error

## Failure
A model bench run at ff_hot, vin 1.7 V, stopped making progress with ngspice idle (38 s of CPU in 4.5 min, blocked on reading its pipe). The run had sourced a ramp deck whose bench fragment used parameters (t0 to t3) that the deck did not define yet.

## Cause
On a numparam error ngspice in pipe mode prints "Run Spice anyway? y/n ?" and reads the answer from stdin. The driver in `scripts/spice.tcl` had already sent its commands and the marker echo, so ngspice took them as answers, the marker never came back, and the driver waited for it with no end. Reproduced with `tests/cases/undefined_param.cir` (an undefined resistor value), which hung `spice::start` until a 20 s `timeout` ended it.

## Fix
The driver reads each line as it arrives and fails at the question with ngspice's netlist error. The test `driver-netlist-error` in `tests/spice.test` runs that deck and must end with the error.
