# Transient stop time in control loops

## Failure
The retrig bench aborted at tt, vin 3.6 V, with "Timestep too small" at exactly its stop time of 106.25 ns, in the first transient of its control loop.

## Cause
The stop time was computed in the control language and passed to tran with all its digits. ngspice then tried to land on a stop time that the source's breakpoints did not share, and shrank its step to nothing.

## Fix
Stop times computed in a control section are rounded up to a whole nanosecond (retrig and trim benches).

The trim search of the command benches computed its stop time the same way and stopped at vin 1.8 V with a time step too small at 178.75 ns, at every corner. It now rounds up to a whole nanosecond too (oneshot::stop_time, with its tests), and the row case_trim_between runs the search at vin 1.8 V at every corner. At tt it gives -2.57 % (`signoff sim signoff/bort.toml ton_trim --corner tt --at vin=1.8`, schematic).
