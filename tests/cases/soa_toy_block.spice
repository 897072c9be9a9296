* ---------------------------------------------------------------------------
* soa_toy_block.spice  schematic of the toy block
* ---------------------------------------------------------------------------

.subckt toy_block INP OUTP A VDD VSS
XD   A  SER  VDD  VSS  toy_drv
X8   INP  OUTP  SER  VSS  at_pi8
.ends toy_block
