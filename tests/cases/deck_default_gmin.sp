* Test case: a deck that leaves gmin at its default
.option abstol=1e-17 reltol=1e-4
v1 a 0 1
r1 a 0 1k
.op
.end
