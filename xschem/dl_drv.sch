v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dl_drv.sch  varactor unit source and drain driver} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=U}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=U}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=SD}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=SD}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=VTRIM}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=VTRIM}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X ad=3.04p as=4.24p pd=17.52u ps=26.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=U}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VTRIM}
T {n-well on VTRIM: no body effect, so 1.3 V of drive turns it on at ss_cold} -40 50 0 0 0.25 0.25 {}
T {W/L 16/0.5: SD reaches 90% of VTRIM in 8.4 to 8.6 ns under 16 slices and CD (ss_hot, ss_cold)} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=0.408p as=0.408p pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=SD}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=U}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W/L 1.2/0.6, L 0.6 for the gate rating: from the rail SD falls in 4.0 to 8.5 ns, as 1/0.5 did from VDD, so the unit's common-mode charge is spread} 260 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=SD}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire load estimate, SD route} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CD model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l21 sig_type=std_logic lab=SD}
C {lab_pin.sym} 900 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {S/D decoupling, 0.3 pF MIM: holds the node against the line's 2f common-mode current, where a long MOS capacitor has gone} 860 50 0 0 0.25 0.25 {}
