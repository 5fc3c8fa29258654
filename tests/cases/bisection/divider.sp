* divider whose tap falls through 0.4 V at rx = 1.5 kohm
.param rx=1k
vin in 0 1
r1 in x {rx}
r2 x 0 1k
