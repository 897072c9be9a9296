* ---------------------------------------------------------------------------
* at.spice  five-cell step attenuator
* ---------------------------------------------------------------------------

.subckt at INP INN OUTP OUTN A0 A0B A1 A1B A2 A2B A3 A3B A4 A4B VCMA VDD VSS

* ---- cells, from the input ---------------------------------------------------
X8    INP  INN  N1P  N1N  SER4 SHU4 VSS        at_pi8
X4    N1P  N1N  OUTP OUTN SER3 SHU3 VSS        at_pi4
X2    OUTP OUTN SHU2 VSS                       at_sh2
X1    OUTP OUTN SHU1 VSS                       at_sh1
X05   OUTP OUTN SHU0 VSS                       at_sh05

* ---- gate drivers ----------------------------------------------------------
XD4   A4 A4B SER4 SHU4 VDD VSS                 at_drv
XD3   A3 A3B SER3 SHU3 VDD VSS                 at_drv
XD2   A2 A2B SER2 SHU2 VDD VSS                 at_drv
XD1   A1 A1B SER1 SHU1 VDD VSS                 at_drv
XD0   A0 A0B SER0 SHU0 VDD VSS                 at_drv

* ---- line bias, 5 kohm rppd from VCMA --------------------------------------
* Both ends of each line are held, so a gate edge coupling into a segment
* has a short path back to VCMA. No DC current flows.
XRBIP INP  VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBIN INN  VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBOP OUTP VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0
XRBON OUTN VCMA VSS rppd w=0.5e-6 l=9.455e-6 m=1 b=0

.ends at
