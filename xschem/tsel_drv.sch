v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tsel_drv.sch  tap tree gate drivers at VDD} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=IN}
C {lab_pin.sym} -400 -250 0 0 {name=l2 sig_type=std_logic lab=IN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=INB}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=INB}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=SEL}
C {lab_pin.sym} -400 -190 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=SELB}
C {lab_pin.sym} -400 -160 0 0 {name=l8 sig_type=std_logic lab=SELB}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} -400 -130 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -400 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNT l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {SEL pull-down, L 0.6 for the full VDD gate} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPT l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l18 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {SEL pull-up, 8 tree gates in about 1 ns} 260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNC l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {SELB pull-down 2/0.6, as the SEL side} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPC l=0.6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.76p as=1.36p pd=4.76u ps=9.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 330 0 0 {name=l26 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 280 300 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {SELB pull-up 4/0.6, as the SEL side} 260 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWS model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l29 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 600 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWSB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 sig_type=std_logic lab=SELB}
C {lab_pin.sym} 700 30 0 0 {name=l32 sig_type=std_logic lab=VSS}
