v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {at_drv.sch  series and shunt gate driver} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=A}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=A}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=AB}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=AB}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=SER}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=SER}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=SHU}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=SHU}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=VDD}
C {lab_pin.sym} -300 -220 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p11 lab=VSS}
C {lab_pin.sym} -300 -250 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNR l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=SER}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {series gate pull-down 1/0.6: low when A high, 12 kohm gate load} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPR l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 30 0 0 {name=l17 sig_type=std_logic lab=SER}
C {lab_pin.sym} 220 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {pull-up 2/0.6, twice MNR; L 0.6 for the full-VDD gate} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNH l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.34p as=0.34p pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=AB}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {shunt gate pull-down 1/0.6, as MNR} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPH l=0.6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X ad=0.68p as=0.68p pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 30 0 0 {name=l25 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=AB}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {shunt pull-up 2/0.6, as MPR; high when A high} 560 50 0 0 0.25 0.25 {}
