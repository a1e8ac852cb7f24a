* varactor cell whose own capacitance exceeds the core's
.subckt svaricap
C0 W G1 10f
C1 W G2 9f
C2 G2 G1 20f
.ends
