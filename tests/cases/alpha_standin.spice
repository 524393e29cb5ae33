* behavioural stand-ins for ddcc and ddcc_minus with a curved X-to-Z transfer,
* for the test of the alpha bench; CURVE is replaced by the test. The first-stage
* nodes that the rails check reads are tied to Y3 (mid-rail).
.subckt ddcc VDD VSS IBIAS Y1 Y2 Y3 X Z
Rx X Y3 1k
Ra a Y3 1k
Rb b Y3 1k
Rfa fa Y3 1k
Rfb fb Y3 1k
Rsa1 sa1 Y3 1k
Rsa2 sa2 Y3 1k
Rsb1 sb1 Y3 1k
Rsb2 sb2 Y3 1k
Bz Y3 Z I = 0.98*(v(Y3)-v(X))/1k + CURVE*((v(Y3)-v(X))/1k)^2
.ends ddcc
.subckt ddcc_minus VDD VSS IBIAS Y1 Y2 Y3 X Z
Rx X Y3 1k
Ra a Y3 1k
Rb b Y3 1k
Rfa fa Y3 1k
Rfb fb Y3 1k
Rsa1 sa1 Y3 1k
Rsa2 sa2 Y3 1k
Rsb1 sb1 Y3 1k
Rsb2 sb2 Y3 1k
Bz Z Y3 I = 0.97*(v(Y3)-v(X))/1k - CURVE*((v(Y3)-v(X))/1k)^2
.ends ddcc_minus
