v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdrv_reg.sch  drive rail regulator under 3.3 V} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -400 -250 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VREF}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=VREF}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VDRV}
C {lab_pin.sym} -400 -190 0 0 {name=l6 sig_type=std_logic lab=VDRV}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VPASS}
C {lab_pin.sym} -400 -160 0 0 {name=l8 sig_type=std_logic lab=VPASS}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -400 -130 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {VPASS is the pass drain, tied to VDRV outside the cell: the loop bench opens the loop there,} -400 -80 0 0 0.2 0.2 {}
T {and an open VPASS leaves the rail at 0 V rather than at VDD} -400 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RBIAS w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=30 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l12 sig_type=std_logic lab=NB}
T {RBIAS about 5 Mohm of rhigh, 31 segments: 0.5 uA from the supply alone} 10 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {bias diode 1/2} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MT l=2u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.52p as=1.82p pd=11.04u ps=13.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 270 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {tail 8 x MB, 4 uA: with MP, 120 uA for} 260 345 0 0 0.2 0.2 {}
T {start-up and recovery} 260 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MK1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 270 0 0 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 330 0 0 {name=l22 sig_type=std_logic lab=K}
C {lab_pin.sym} 580 300 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {bleed about 15 nA from X, two 0.3/10 in series:} 560 345 0 0 0.2 0.2 {}
T {without VREF the pass keeps the rail near 0.5 V,} 560 365 0 0 0.2 0.2 {}
T {so no device takes the whole VDD} 560 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MK2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.102p as=0.102p pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 470 0 0 {name=l25 sig_type=std_logic lab=K}
C {lab_pin.sym} 620 530 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 500 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 620 500 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {bleed, lower half} 560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 30 0 0 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 320 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pair 8/1 in weak inversion, 3.5 mV offset} 260 45 0 0 0.2 0.2 {}
T {sigma from the kit's 7 mV um} 260 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.52p as=2.72p pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -30 0 0 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 30 0 0 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l35 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {VREF side, as M1; gate current only} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -270 0 0 {name=l37 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -330 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l39 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 -300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {mirror load 2/2} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -270 0 0 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -330 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {mirror load, as M3} 560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 -270 0 0 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -330 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {pass reference diode 2/0.5: X stays low impedance,} 860 -255 0 0 0.2 0.2 {}
T {so the pass gate pole sits far above crossover} 860 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP l=0.5u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X ad=11.4p as=12p pd=71.4u ps=76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -270 0 0 {name=l49 sig_type=std_logic lab=VPASS}
C {lab_pin.sym} 1220 -330 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {pass 30 x MD, 60/0.5: 0.56 V across it at VDD 3.6 V,} 1160 -255 0 0 0.2 0.2 {}
T {1 mV at VDD 3.0 V} 1160 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=RT1 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l53 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 900 230 0 0 {name=l54 sig_type=std_logic lab=T1}
T {17 equal 162 kohm units, 3 over 14: VDRV = 17/14 VREF,} 910 240 0 0 0.2 0.2 {}
T {3.04 V, 1.2 uA: the level shifters keep 0.2 V of edge kick under 3.3 V} 910 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 200 0 0 {name=RT2 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 170 0 0 {name=l55 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1050 230 0 0 {name=l56 sig_type=std_logic lab=T2}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RT3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l57 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1200 230 0 0 {name=l58 sig_type=std_logic lab=FB}
C {sg13g2_pr/rhigh.sym} 1350 200 0 0 {name=RD1 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 170 0 0 {name=l59 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1350 230 0 0 {name=l60 sig_type=std_logic lab=B1}
C {sg13g2_pr/rhigh.sym} 1500 200 0 0 {name=RD2 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l61 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1500 230 0 0 {name=l62 sig_type=std_logic lab=B2}
C {sg13g2_pr/rhigh.sym} 1650 200 0 0 {name=RD3 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 170 0 0 {name=l63 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1650 230 0 0 {name=l64 sig_type=std_logic lab=B3}
C {sg13g2_pr/rhigh.sym} 1800 200 0 0 {name=RD4 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l65 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1800 230 0 0 {name=l66 sig_type=std_logic lab=B4}
C {sg13g2_pr/rhigh.sym} 900 450 0 0 {name=RD5 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 420 0 0 {name=l67 sig_type=std_logic lab=B4}
C {lab_pin.sym} 900 480 0 0 {name=l68 sig_type=std_logic lab=B5}
C {sg13g2_pr/rhigh.sym} 1050 450 0 0 {name=RD6 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 420 0 0 {name=l69 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1050 480 0 0 {name=l70 sig_type=std_logic lab=B6}
C {sg13g2_pr/rhigh.sym} 1200 450 0 0 {name=RD7 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 420 0 0 {name=l71 sig_type=std_logic lab=B6}
C {lab_pin.sym} 1200 480 0 0 {name=l72 sig_type=std_logic lab=B7}
C {sg13g2_pr/rhigh.sym} 1350 450 0 0 {name=RD8 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 420 0 0 {name=l73 sig_type=std_logic lab=B7}
C {lab_pin.sym} 1350 480 0 0 {name=l74 sig_type=std_logic lab=B8}
C {sg13g2_pr/rhigh.sym} 1500 450 0 0 {name=RD9 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 420 0 0 {name=l75 sig_type=std_logic lab=B8}
C {lab_pin.sym} 1500 480 0 0 {name=l76 sig_type=std_logic lab=B9}
C {sg13g2_pr/rhigh.sym} 1650 450 0 0 {name=RD10 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 420 0 0 {name=l77 sig_type=std_logic lab=B9}
C {lab_pin.sym} 1650 480 0 0 {name=l78 sig_type=std_logic lab=B10}
C {sg13g2_pr/rhigh.sym} 1800 450 0 0 {name=RD11 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 420 0 0 {name=l79 sig_type=std_logic lab=B10}
C {lab_pin.sym} 1800 480 0 0 {name=l80 sig_type=std_logic lab=B11}
C {sg13g2_pr/rhigh.sym} 900 650 0 0 {name=RD12 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 620 0 0 {name=l190 sig_type=std_logic lab=B11}
C {lab_pin.sym} 900 680 0 0 {name=l191 sig_type=std_logic lab=B12}
C {sg13g2_pr/rhigh.sym} 1050 650 0 0 {name=RD13 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 620 0 0 {name=l192 sig_type=std_logic lab=B12}
C {lab_pin.sym} 1050 680 0 0 {name=l193 sig_type=std_logic lab=B13}
C {sg13g2_pr/rhigh.sym} 1200 650 0 0 {name=RD14 w=0.5e-6 l=50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 620 0 0 {name=l194 sig_type=std_logic lab=B13}
C {lab_pin.sym} 1200 680 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MC1 l=5u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X ad=380p as=383p pd=2076u ps=2096.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 770 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l83 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 20 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {rail decoupling, 4 x 2000/5: about 180 pF of hv gate,} -40 845 0 0 0.2 0.2 {}
T {a 12 pC full update dips the rail 75 mV; L 5 um keeps} -40 865 0 0 0.2 0.2 {}
T {the channel RC corner far above the ns update edges} -40 885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=MC2 l=5u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X ad=380p as=383p pd=2076u ps=2096.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 770 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 830 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l87 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 320 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MC3 l=5u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X ad=380p as=383p pd=2076u ps=2096.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 770 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l91 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 620 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MC4 l=5u w=2000u ng=200 m=1 model=sg13_hv_nmos spiceprefix=X ad=380p as=383p pd=2076u ps=2096.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 920 770 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 830 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l95 sig_type=std_logic lab=VDRV}
C {lab_pin.sym} 920 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
