undefined parameter for the ngspice driver
R1 a 0 {rmissing}
V1 a 0 1
.end
