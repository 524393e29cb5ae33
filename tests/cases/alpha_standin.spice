* behavioural stand-ins for ddcc and ddcc_minus with a curved X-to-Z transfer,
* for the test of the alpha bench; CURVE is replaced by the test
.subckt ddcc VDD VSS IBIAS Y1 Y2 Y3 X Z
Rx X Y3 1k
Bz Y3 Z I = 0.98*(v(Y3)-v(X))/1k + CURVE*((v(Y3)-v(X))/1k)^2
.ends ddcc
.subckt ddcc_minus VDD VSS IBIAS Y1 Y2 Y3 X Z
Rx X Y3 1k
Bz Z Y3 I = 0.97*(v(Y3)-v(X))/1k - CURVE*((v(Y3)-v(X))/1k)^2
.ends ddcc_minus
