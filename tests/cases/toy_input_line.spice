* ---------------------------------------------------------------------------
* toy_input_line.spice  input coil pair ahead of a toy line
* ---------------------------------------------------------------------------

* toy_core holds an input coil pair, a resistive pad and a two-cell line.
* toy_stray adds a coil pair that belongs to neither, and toy_touching puts
* the input coil pair straight onto the line's first node.

.subckt winding AP AN BP BN VSS
LA    AP  XP  1n
RA    XP  BP  1
LB    BN  XN  1n
RB    XN  AN  1
KAB   LA  LB  0.5
.ends winding

.subckt pad INP INN OUTP OUTN VSS
RSP   INP  OUTP  20
RSN   INN  OUTN  20
RSH   OUTP OUTN  200
.ends pad

.subckt track INP INN OUTP OUTN VSS
xone  INP  INN  N1P   N1N   VSS  winding
xtwo  N1P  N1N  OUTP  OUTN  VSS  winding
.ends track

.subckt toy_core INP INN OUTP OUTN VSS
xcin  INP  INN  CP    CN    VSS  winding
xpad  CP   CN   MP    MN    VSS  pad
xtr   MP   MN   OUTP  OUTN  VSS  track
.ends toy_core

.subckt toy_stray INP INN OUTP OUTN VSS
xcin    INP  INN  CP    CN    VSS  winding
xpad    CP   CN   MP    MN    VSS  pad
xtr     MP   MN   OUTP  OUTN  VSS  track
xspare  CP   CN   SP    SN    VSS  winding
.ends toy_stray

.subckt toy_touching INP INN OUTP OUTN VSS
xcin  INP  INN  MP    MN    VSS  winding
xtr   MP   MN   OUTP  OUTN  VSS  track
.ends toy_touching
