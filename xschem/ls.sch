v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls.sch  VDDL to VDD level shifter} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=IN}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=OUT}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=OUTB}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=OUTB}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=VDDL}
C {lab_pin.sym} -300 -220 0 0 {name=l10 sig_type=std_logic lab=VDDL}
C {iopin.sym} -300 -250 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -300 -250 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.15/1: INB falls slowly, so MN2 lets OUT go only after OUTB has fallen} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 30 0 0 {name=l17 sig_type=std_logic lab=INB}
C {lab_pin.sym} 220 -30 0 0 {name=l18 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=VDDL}
T {pull-up 0.5/0.13: MN2 takes OUT within a few hundred ps, no faster, so its gate edge kicks the high side little} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.14p as=2.04p pd=6.76u ps=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {pull-down 6 um: gate only VDDL, sized at sf -40C 1.08/3.6 V} 360 50 0 0 0.25 0.25 {}
T {each pull-down lets go slowly and takes hold fast, so the node it held is not kicked below VSS} 360 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.14p as=2.04p pd=6.76u ps=13.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=INB}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {pull-down of OUT, 6 um as MN1} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1 l=2.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 820 30 0 0 {name=l29 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 820 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {weak cross pmos 0.5/2 so the latch flips} 760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2 l=2.0u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 30 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 -30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l35 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1020 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {cross pmos 0.5/2, as MP1} 960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=lMNAd sig_type=std_logic lab=X}
C {lab_pin.sym} 20 330 0 0 {name=lMNAs sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=lMNAg sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 300 0 0 {name=lMNAb sig_type=std_logic lab=VSS}
T {IN inverted, for G1} -40 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 330 0 0 {name=lMPAd sig_type=std_logic lab=X}
C {lab_pin.sym} 220 270 0 0 {name=lMPAs sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 180 300 0 0 {name=lMPAg sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 300 0 0 {name=lMPAb sig_type=std_logic lab=VDDL}
T {X rises no faster than it must} 160 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNB l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X ad=0.051p as=0.051p pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 270 0 0 {name=lMNBd sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 330 0 0 {name=lMNBs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=lMNBg sig_type=std_logic lab=X}
C {lab_pin.sym} 420 300 0 0 {name=lMNBb sig_type=std_logic lab=VSS}
T {0.15/1: G1 falls slowly, MN1 lets OUTB go late} 360 350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X ad=0.17p as=0.17p pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 330 0 0 {name=lMPBd sig_type=std_logic lab=G1}
C {lab_pin.sym} 620 270 0 0 {name=lMPBs sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 580 300 0 0 {name=lMPBg sig_type=std_logic lab=X}
C {lab_pin.sym} 620 300 0 0 {name=lMPBb sig_type=std_logic lab=VDDL}
T {0.5/0.13, as MPI} 560 350 0 0 0.25 0.25 {}
