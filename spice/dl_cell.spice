* ---------------------------------------------------------------------------
* dl_cell.spice  one pi cell of the delay line
* ---------------------------------------------------------------------------

* The cell carries the fixed capacitance of its output node; the varactor
* units hang on the nodes in dl, where their grading is set.

.subckt dl_cell AP AN BP BN VSS wfix=10u

* ---- coil pair, outside the drawn core -------------------------------------
xcoil  AP  AN  BP  BN  VSS  coil_pair

* ---- fixed capacitance of the output node ----------------------------------
xfixp  BP  VSS  cap_cmim  w={wfix}  l={wfix}  m=1
xfixn  BN  VSS  cap_cmim  w={wfix}  l={wfix}  m=1

* ---- wire load estimate, unit taps along the node --------------------------
xwirp  BP  VSS  cparasitic  c=10f
xwirn  BN  VSS  cparasitic  c=10f
.ends dl_cell
