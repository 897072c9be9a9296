v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dl_var.sch  varactor slice of the delay line} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=P}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=P}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=N}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=N}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=SD}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=SD}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MP l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=SD}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {L 1 um: fully-off ratio 3.5 leaves room for trim and fixed C} -40 50 0 0 0.25 0.25 {}
T {W 5 um: 17 fF of swing a slice, so units grade in 10% steps} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.7p as=1.7p pd=10.68u ps=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=SD}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=SD}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {twin of MP, so SD is a virtual ground to the differential mode} 260 110 0 0 0.25 0.25 {}
