* Test case: a deck with gmin set and abstol left loose
.option gmin=1e-18 abstol=1e-12
v1 a 0 1
r1 a 0 1k
.op
.end
