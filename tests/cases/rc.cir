rc step for the ngspice driver
Vstep in 0 pulse(0 1 1n 1p 1p 100n 200n)
R1 in out 1k
C1 out 0 1p
.end
