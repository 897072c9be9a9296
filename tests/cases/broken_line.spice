* ---------------------------------------------------------------------------
* broken_line.spice  line with a gap, written for the line-reader tests
* ---------------------------------------------------------------------------

.subckt winding AP AN BP BN VSS
LA    AP  BP  1n
LB    BN  AN  1n
KAB   LA  LB  0.5
.ends winding

.subckt toy_core INP INN OUTP OUTN VSS
xone  INP INN M1P M1N VSS winding
xtwo  M2P M2N OUTP OUTN VSS winding
.ends toy_core
