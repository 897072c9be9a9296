* ---------------------------------------------------------------------------
* toy_line.spice  three-cell line written for the line-reader tests
* ---------------------------------------------------------------------------

* The cells are listed out of order, and the middle one is a coil pair
* placed straight in the line, so the reader must follow the connections.

.subckt winding AP AN BP BN VSS
.param lcoil=1n
LA    AP  XP  {lcoil}
RA    XP  BP  1
LB    BN  XN  {lcoil}
RB    XN  AN  1
KAB   LA  LB  0.5
CA    AP  VSS 10f
.ends winding

.subckt stage AP AN BP BN VSS
xwind  AP  AN  BP  BN  VSS  winding
cload  BP  VSS 100f       $ fixed load
.ends stage

.subckt track INP INN OUTP OUTN VSS
xlast   N2P N2N OUTP OUTN VSS stage
xfirst  INP INN N1P
+ N1N VSS stage
xmid    N1P N1N N2P N2N VSS winding
.ends track

.subckt toy_core INP INN OUTP OUTN VSS
xtr  INP INN OUTP OUTN VSS track
.ends toy_core
