* ---------------------------------------------------------------------------
* soa_toy.spice  small macro written for the device-walker tests
* ---------------------------------------------------------------------------

* A driver and a switch cell under a core. The block between them has a
* schematic (soa_toy_block.spice) and a flat extraction (soa_toy_drawn.spice).

.subckt toy_drv A Y VDD VSS
XMN  Y A VSS VSS  sg13_hv_nmos w=1u l=0.6u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP  Y A VDD VDD  sg13_hv_pmos w=2u l=0.6u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
CW   Y VSS 1f
.ends toy_drv

.subckt at_pi8 INP OUTP SER VSS
XMS  INP GS OUTP VSS  sg13_hv_nmos w=10u l=0.45u ng=1 m=1 ad=1.9p as=1.9p pd=10.4u ps=10.4u
XRG  SER GS VSS rppd w=0.5e-6 l=23.08e-6 m=1 b=0
.ends at_pi8

.subckt toy_core INP OUTP A VDD VSS
xblk INP OUTP A VDD VSS toy_block
xinv A AB VDD
+ VSS toy_drv
XBUF AB Q VDD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends toy_core
