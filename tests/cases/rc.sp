* rc step for the ngspice session tests
.param level=1
V1 IN 0 pwl(0 0 1n {level})
R1 IN OUT 1k
C1 OUT 0 1p
.end
