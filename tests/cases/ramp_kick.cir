ramp released at 10 ns with a known step, for the ton bench's intercept measure
.param kick=8m slope=1e7
Vvdd vdd 0 1.8
Vvref vref_src 0 0.5
Xdut bort_fake
.subckt bort_fake
Vrst rst 0 pwl(0 1.8 9.9n 1.8 10.1n 0)
Xramp ramp_fake
.ends
* the ramp's array node, where the bench reads it
.subckt ramp_fake
Vcap cap 0 pwl(0 0 10n 0 10.2n {kick+slope*0.2n} 60n {kick+slope*50n})
.ends
.tran 20p 60n
.end
