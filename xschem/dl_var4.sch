v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dl_var4.sch  four varactor slices in one finger group} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=P}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=P}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=N}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=N}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=SD}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=SD}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MP l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.4p as=5.1p pd=21.36u ps=32.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=SD}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=SD}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {four dl_var slices as 5 um fingers of one device, to cut the device count} -40 50 0 0 0.25 0.25 {}
T {L 1 um and 5 um fingers as in dl_var, sharing diffusion, so its capacitance a slice differs} -40 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.4p as=5.1p pd=21.36u ps=32.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=SD}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=SD}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {twin of MP, so SD is a virtual ground to the differential mode} 260 110 0 0 0.25 0.25 {}
