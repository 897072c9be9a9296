* ---------------------------------------------------------------------------
* soa_toy_pad.spice  toy pi pad for the switch length exemption
* ---------------------------------------------------------------------------

* A series bypass and two shunt arms at L 0.45 um, each with its own gate, and
* a thick-oxide nmos at L 0.45 um outside the switch cells.

.subckt at_pi4 INP OUTP SER SHA SHB VSS
XMS  INP GS OUTP VSS  sg13_hv_nmos w=40u l=0.45u ng=1 m=1 ad=7.6p as=7.6p pd=40.4u ps=40.4u
XMA  INP GA MA VSS  sg13_hv_nmos w=10u l=0.45u ng=1 m=1 ad=1.9p as=1.9p pd=10.4u ps=10.4u
XMB  OUTP GB MB VSS  sg13_hv_nmos w=10u l=0.45u ng=1 m=1 ad=1.9p as=1.9p pd=10.4u ps=10.4u
XRA  MA VSS VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRB  MB VSS VSS rppd w=0.5e-6 l=5e-6 m=1 b=0
XRS  SER GS VSS rppd w=0.5e-6 l=23.08e-6 m=1 b=0
XRGA SHA GA VSS rppd w=0.5e-6 l=23.08e-6 m=1 b=0
XRGB SHB GB VSS rppd w=0.5e-6 l=23.08e-6 m=1 b=0
.ends at_pi4

.subckt toy_pad INP OUTP SER SHA SHB VSS
X4   INP OUTP SER SHA SHB VSS  at_pi4
XTR  SER TAP VSS VSS  sg13_hv_nmos w=1u l=0.45u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends toy_pad
