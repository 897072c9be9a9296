v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {at_sh05.sch  0.5 dB shunt cell} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=P}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=P}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=N}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=N}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=SHU}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=SHU}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=2e-6 l=2.329e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=X}
T {half of 793 ohm less Ron} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MH l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=3.8p as=6.8p pd=20.76u ps=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=GH}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {shunt 20 um, Ron spread a few % of R} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=2e-6 l=2.329e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=N}
T {other half, as its twin} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RGH w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=GH}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CP model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=P}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {wire load estimate} 760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CN model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=N}
C {lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {wire load estimate} 960 50 0 0 0.25 0.25 {}
