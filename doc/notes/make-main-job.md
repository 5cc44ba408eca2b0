# Main job on a fresh clone

## Failure
`make` on a fresh clone (commit 14057be) stopped in the ton bench: the `typical` target built the Verilog-A view and the trim hold logic but not the layouts, so the extracted core that signoff reads from build/layout/*.gds was never made by that command. Once the layouts were there, `signoff sim` exits non-zero when a row of its bench misses, so the run stopped after the ton bench at review_ramp_kick and the pulses bench never ran.

## Cause
The target's prerequisites were added one issue at a time (model, then flow) and the layouts, built by `make check` ahead of the sign-off, were left out. Each `signoff sim` line of the recipe ended the recipe on its own exit status.

## Fix
`typical` depends on `model layout` (and `flow`), and runs the ton and pulses benches in one loop that keeps the first non-zero status, so both benches always print their figures and rows. `make` still ends with an error while a row of either bench misses; the README says so and names the row (review_ramp_kick, on the pending list). Run on a fresh clone of commit 807a6bc with the Makefile of commit 3cc1442: both benches ran, ton_typ -4.69 / -2.07 / +3.16 %, function_typ 4 at each vin, exit 2 on review_ramp_kick.
