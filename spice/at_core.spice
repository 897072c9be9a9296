* ---------------------------------------------------------------------------
* at_core.spice  drawn attenuator core: cells, drivers, level shifters
* ---------------------------------------------------------------------------
* The leaves come from the xschem netlists, which carry no wire loads.
* The extracted layout supplies them.

.subckt at_core INP INN OUTP OUTN A0 A1 A2 A3 A4 VCMA VDRV VDDL VSS

* ---- level shifters, controls from VDDL to the drive rail --------------------
XL4   A4 H4 H4B VDRV VDDL VSS                  ls
XL3   A3 H3 H3B VDRV VDDL VSS                  ls
XL2   A2 H2 H2B VDRV VDDL VSS                  ls
XL1   A1 H1 H1B VDRV VDDL VSS                  ls
XL0   A0 H0 H0B VDRV VDDL VSS                  ls

* ---- gate drivers ----------------------------------------------------------
XD4   H4 H4B SER4 SHU4 VDRV VSS                at_drv
XD3   H3 H3B SER3 SHU3 VDRV VSS                at_drv
XD2   H2 H2B SER2 SHU2 VDRV VSS                at_drv
XD1   H1 H1B SER1 SHU1 VDRV VSS                at_drv
XD0   H0 H0B SER0 SHU0 VDRV VSS                at_drv

* ---- cells, from the input ---------------------------------------------------
X8    INP  INN  N1P  N1N  SER4 SHU4 VSS        at_pi8
X4    N1P  N1N  N2P  N2N  SER3 SHU3 VSS        at_pi4
X2    N2P  N2N  OUTP OUTN SER2 SHU2 VSS        at_pi2
X1    OUTP OUTN SHU1 VSS                       at_sh1
X05   OUTP OUTN SHU0 VSS                       at_sh05

* ---- line bias, 5 kohm rppd from VCMA at both ends --------------------------
XRBIP INP  VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBIN INN  VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBOP OUTP VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBON OUTN VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0

.ends at_core
