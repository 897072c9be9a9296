* ---------------------------------------------------------------------------
* dl.spice  four-cell varactor delay line with its DC block
* ---------------------------------------------------------------------------

* Unit k is switched by thermometer bit k (U0 is the first to turn on). The
* units are graded and placed from the chain's 2 GHz group-delay step profile,
* so each code adds 3.8 to 4.5 ps at tt. A unit is a dl_drv and a number of
* 5 um varactor slices, laid as dl_var4 groups of four and single dl_var
* slices. Each group is repeated rather than given m=, which ngspice can drop
* on a subcircuit.

.subckt dl INP INN OUTP OUTN U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15
+ VCMD VTRIM VSS

* ---- DC block, 30 pF a line -------------------------------------------------
* The bottom plate faces the attenuator; its load to substrate is estimated.
* 30 pF keeps the block's reactance under 5.3 ohm at 1 GHz, so it adds no
* reflection to speak of to the cascade.
xblkp  INP  L0P  cap_cmim    w=142u  l=142u  m=1
xblkn  INN  L0N  cap_cmim    w=142u  l=142u  m=1
xbotp  INP  VSS  cparasitic  c=150f
xbotn  INN  VSS  cparasitic  c=150f

* ---- line common mode, 5 kohm from VCMD at both ends ----------------------
xbias0p  L0P  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1
xbias0n  L0N  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1
xbias4p  OUTP  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1
xbias4n  OUTN  VCMD  VSS  rppd  w=0.5e-6  l=10e-6  b=0  m=1

* ---- cells ------------------------------------------------------------------
* Node L0 takes no fixed capacitance: the attenuator's output and the DC
* block's bottom plate already load it.
* The fixed MIM of each node was set with the units' grading, so that every
* node sits near its share of the 40 to 60 ohm window at both ends of the code.
xcell1  L0P  L0N  L1P  L1N  VSS  dl_cell  wfix=6.8u     $ 70 fF, five large units here
xcell2  L1P  L1N  L2P  L2N  VSS  dl_cell  wfix=15.2u    $ 346 fF
xcell3  L2P  L2N  L3P  L3N  VSS  dl_cell  wfix=16.45u   $ 406 fF, five small units here
xcell4  L3P  L3N  OUTP  OUTN  VSS  dl_cell  wfix=15.2u  $ 346 fF, one unit on the output

* ---- varactor units, in thermometer order ---------------------------------
* Slice counts give each code its share of the range where it is placed: the
* units on L3 and OUT see the strongest echo and are the smallest (6 and 7
* slices), those on L1 and L2 the largest (14 to 16).

* unit 0: node L3, 7 slices
xdrv0  U0  SD0  VTRIM  VSS  dl_drv
xvar0_0  L3P  L3N  SD0  VSS  dl_var4
xvar0_1  L3P  L3N  SD0  VSS  dl_var
xvar0_2  L3P  L3N  SD0  VSS  dl_var
xvar0_3  L3P  L3N  SD0  VSS  dl_var

* unit 1: node L1, 15 slices
xdrv1  U1  SD1  VTRIM  VSS  dl_drv
xvar1_0  L1P  L1N  SD1  VSS  dl_var4
xvar1_1  L1P  L1N  SD1  VSS  dl_var4
xvar1_2  L1P  L1N  SD1  VSS  dl_var4
xvar1_3  L1P  L1N  SD1  VSS  dl_var
xvar1_4  L1P  L1N  SD1  VSS  dl_var
xvar1_5  L1P  L1N  SD1  VSS  dl_var

* unit 2: node L1, 15 slices
xdrv2  U2  SD2  VTRIM  VSS  dl_drv
xvar2_0  L1P  L1N  SD2  VSS  dl_var4
xvar2_1  L1P  L1N  SD2  VSS  dl_var4
xvar2_2  L1P  L1N  SD2  VSS  dl_var4
xvar2_3  L1P  L1N  SD2  VSS  dl_var
xvar2_4  L1P  L1N  SD2  VSS  dl_var
xvar2_5  L1P  L1N  SD2  VSS  dl_var

* unit 3: node L1, 16 slices
xdrv3  U3  SD3  VTRIM  VSS  dl_drv
xvar3_0  L1P  L1N  SD3  VSS  dl_var4
xvar3_1  L1P  L1N  SD3  VSS  dl_var4
xvar3_2  L1P  L1N  SD3  VSS  dl_var4
xvar3_3  L1P  L1N  SD3  VSS  dl_var4

* unit 4: node L3, 7 slices
xdrv4  U4  SD4  VTRIM  VSS  dl_drv
xvar4_0  L3P  L3N  SD4  VSS  dl_var4
xvar4_1  L3P  L3N  SD4  VSS  dl_var
xvar4_2  L3P  L3N  SD4  VSS  dl_var
xvar4_3  L3P  L3N  SD4  VSS  dl_var

* unit 5: node OUT, 6 slices
xdrv5  U5  SD5  VTRIM  VSS  dl_drv
xvar5_0  OUTP  OUTN  SD5  VSS  dl_var4
xvar5_1  OUTP  OUTN  SD5  VSS  dl_var
xvar5_2  OUTP  OUTN  SD5  VSS  dl_var

* unit 6: node L1, 15 slices
xdrv6  U6  SD6  VTRIM  VSS  dl_drv
xvar6_0  L1P  L1N  SD6  VSS  dl_var4
xvar6_1  L1P  L1N  SD6  VSS  dl_var4
xvar6_2  L1P  L1N  SD6  VSS  dl_var4
xvar6_3  L1P  L1N  SD6  VSS  dl_var
xvar6_4  L1P  L1N  SD6  VSS  dl_var
xvar6_5  L1P  L1N  SD6  VSS  dl_var

* unit 7: node L2, 15 slices
xdrv7  U7  SD7  VTRIM  VSS  dl_drv
xvar7_0  L2P  L2N  SD7  VSS  dl_var4
xvar7_1  L2P  L2N  SD7  VSS  dl_var4
xvar7_2  L2P  L2N  SD7  VSS  dl_var4
xvar7_3  L2P  L2N  SD7  VSS  dl_var
xvar7_4  L2P  L2N  SD7  VSS  dl_var
xvar7_5  L2P  L2N  SD7  VSS  dl_var

* unit 8: node L2, 14 slices
xdrv8  U8  SD8  VTRIM  VSS  dl_drv
xvar8_0  L2P  L2N  SD8  VSS  dl_var4
xvar8_1  L2P  L2N  SD8  VSS  dl_var4
xvar8_2  L2P  L2N  SD8  VSS  dl_var4
xvar8_3  L2P  L2N  SD8  VSS  dl_var
xvar8_4  L2P  L2N  SD8  VSS  dl_var

* unit 9: node L3, 7 slices
xdrv9  U9  SD9  VTRIM  VSS  dl_drv
xvar9_0  L3P  L3N  SD9  VSS  dl_var4
xvar9_1  L3P  L3N  SD9  VSS  dl_var
xvar9_2  L3P  L3N  SD9  VSS  dl_var
xvar9_3  L3P  L3N  SD9  VSS  dl_var

* unit 10: node L3, 7 slices
xdrv10  U10  SD10  VTRIM  VSS  dl_drv
xvar10_0  L3P  L3N  SD10  VSS  dl_var4
xvar10_1  L3P  L3N  SD10  VSS  dl_var
xvar10_2  L3P  L3N  SD10  VSS  dl_var
xvar10_3  L3P  L3N  SD10  VSS  dl_var

* unit 11: node L2, 15 slices
xdrv11  U11  SD11  VTRIM  VSS  dl_drv
xvar11_0  L2P  L2N  SD11  VSS  dl_var4
xvar11_1  L2P  L2N  SD11  VSS  dl_var4
xvar11_2  L2P  L2N  SD11  VSS  dl_var4
xvar11_3  L2P  L2N  SD11  VSS  dl_var
xvar11_4  L2P  L2N  SD11  VSS  dl_var
xvar11_5  L2P  L2N  SD11  VSS  dl_var

* unit 12: node L2, 15 slices
xdrv12  U12  SD12  VTRIM  VSS  dl_drv
xvar12_0  L2P  L2N  SD12  VSS  dl_var4
xvar12_1  L2P  L2N  SD12  VSS  dl_var4
xvar12_2  L2P  L2N  SD12  VSS  dl_var4
xvar12_3  L2P  L2N  SD12  VSS  dl_var
xvar12_4  L2P  L2N  SD12  VSS  dl_var
xvar12_5  L2P  L2N  SD12  VSS  dl_var

* unit 13: node L1, 16 slices
xdrv13  U13  SD13  VTRIM  VSS  dl_drv
xvar13_0  L1P  L1N  SD13  VSS  dl_var4
xvar13_1  L1P  L1N  SD13  VSS  dl_var4
xvar13_2  L1P  L1N  SD13  VSS  dl_var4
xvar13_3  L1P  L1N  SD13  VSS  dl_var4

* unit 14: node L2, 15 slices
xdrv14  U14  SD14  VTRIM  VSS  dl_drv
xvar14_0  L2P  L2N  SD14  VSS  dl_var4
xvar14_1  L2P  L2N  SD14  VSS  dl_var4
xvar14_2  L2P  L2N  SD14  VSS  dl_var4
xvar14_3  L2P  L2N  SD14  VSS  dl_var
xvar14_4  L2P  L2N  SD14  VSS  dl_var
xvar14_5  L2P  L2N  SD14  VSS  dl_var

* unit 15: node L3, 7 slices
xdrv15  U15  SD15  VTRIM  VSS  dl_drv
xvar15_0  L3P  L3N  SD15  VSS  dl_var4
xvar15_1  L3P  L3N  SD15  VSS  dl_var
xvar15_2  L3P  L3N  SD15  VSS  dl_var
xvar15_3  L3P  L3N  SD15  VSS  dl_var
.ends dl
