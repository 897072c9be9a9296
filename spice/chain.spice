* ---------------------------------------------------------------------------
* chain.spice  aligner top: input coil, attenuator, delay line, trim, drivers
* ---------------------------------------------------------------------------

* ===========================================================================
* analog core, controls at VDDL, drivers on the drive rail VDRV
* ===========================================================================

.subckt aligner_core INP INN OUTP OUTN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15
+ AT0 AT1 AT2 AT3 AT4 TS0 TS1 TS2 VDRV VDDL VSS VREF

* delay unit level shifters, fill order
xlsd0  TH0  U0  U0B  VDRV VDDL VSS ls
xlsd1  TH1  U1  U1B  VDRV VDDL VSS ls
xlsd2  TH2  U2  U2B  VDRV VDDL VSS ls
xlsd3  TH3  U3  U3B  VDRV VDDL VSS ls
xlsd4  TH4  U4  U4B  VDRV VDDL VSS ls
xlsd5  TH5  U5  U5B  VDRV VDDL VSS ls
xlsd6  TH6  U6  U6B  VDRV VDDL VSS ls
xlsd7  TH7  U7  U7B  VDRV VDDL VSS ls
xlsd8  TH8  U8  U8B  VDRV VDDL VSS ls
xlsd9  TH9  U9  U9B  VDRV VDDL VSS ls
xlsd10 TH10 U10 U10B VDRV VDDL VSS ls
xlsd11 TH11 U11 U11B VDRV VDDL VSS ls
xlsd12 TH12 U12 U12B VDRV VDDL VSS ls
xlsd13 TH13 U13 U13B VDRV VDDL VSS ls
xlsd14 TH14 U14 U14B VDRV VDDL VSS ls
xlsd15 TH15 U15 U15B VDRV VDDL VSS ls

* trim level shifters
xlst0  TS0  T0  T0B  VDRV VDDL VSS ls
xlst1  TS1  T1  T1B  VDRV VDDL VSS ls
xlst2  TS2  T2  T2B  VDRV VDDL VSS ls

* trim string
xtrim VREF VCMD VCMA VTRIM T0 T0B T1 T1B T2 T2B VDRV VSS trim_top

* RF path
* Input coil pair, outside the drawn core: the core's input capacitance is the
* far half node of an LC section with the pins. L(1+k) 1.6 nH (lcoil 1.0 nH,
* k 0.6), Q 10 at 2 GHz on L(1+k) and 40 fF a side of winding capacitance for
* each 2.6 nH. The 1.6 nH takes up the wider 8 and 4 dB bypasses: with 1.2 nH
* the chain S11 at ss_cold, code 6, was -9.4 dB at 3 GHz on the extracted core.
xcin  INP INN CINP CINN VSS coil_pair lcoil=1.0n kcoil=0.6 rcoil=2.011 cside=24.61f
xat   CINP CINN MIDP MIDN AT0 AT1 AT2 AT3 AT4 VCMA VDRV VDDL VSS at_core
xdl   MIDP MIDN OUTP OUTN U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15
+ VCMD VTRIM VSS dl

* estimated wire loads, attenuator to DC block (about 150 um of Metal5 a line)
xwmidp MIDP VSS cparasitic c=15f
xwmidn MIDN VSS cparasitic c=15f
.ends aligner_core

* ===========================================================================
* macro with its decoder and the drive rail's regulator
* ===========================================================================

.subckt aligner INP INN OUTP OUTN VDD VDDL VSS VREF CLK RST_N UPD
+ DCODE0 DCODE1 DCODE2 DCODE3 DCODE4 ACODE0 ACODE1 ACODE2 ACODE3 ACODE4 TCODE0 TCODE1 TCODE2 CODE_ERR
xctrl CLK RST_N UPD DCODE0 DCODE1 DCODE2 DCODE3 DCODE4 ACODE0 ACODE1 ACODE2 ACODE3 ACODE4 TCODE0 TCODE1 TCODE2
+ TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15 AT0 AT1 AT2 AT3 AT4 TS0 TS1 TS2 CODE_ERR VDDL VSS ctrl
xcore INP INN OUTP OUTN TH0 TH1 TH2 TH3 TH4 TH5 TH6 TH7 TH8 TH9 TH10 TH11 TH12 TH13 TH14 TH15
+ AT0 AT1 AT2 AT3 AT4 TS0 TS1 TS2 VDRV VDDL VSS VREF aligner_core
xreg  VDD VREF VDRV VDRV VSS vdrv_reg
.ends aligner
