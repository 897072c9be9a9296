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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=2e-6 l=2.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=X}
T {half of 793.2 ohm, centred with the Ron over the four corners on the drawn wiring} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MH l=0.6u w=30.16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=5.73p as=8.596p pd=31.68u ps=47.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=GH}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {shunt 30.16 um, L 0.6 um since its on-state VDS, about 0.3 V at 13 dBm by its share of the arm, exceeds 0.2 V: Ron 111 ohm at tt} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=2e-6 l=2.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=N}
T {other half, as its twin} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RGH w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=GH}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CRP model=cap_cmim w=7.78e-6 l=7.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lCRPa sig_type=std_logic lab=P}
C {lab_pin.sym} 1200 30 0 0 {name=lCRPb sig_type=std_logic lab=X}
T {94 fF across a resistor half, top plate on the line: phase of the on state against the capacitance of the node it loads} 1160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CRN model=cap_cmim w=7.78e-6 l=7.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lCRNa sig_type=std_logic lab=N}
C {lab_pin.sym} 1400 30 0 0 {name=lCRNb sig_type=std_logic lab=Y}
T {as CRP, top plate on line N} 1360 50 0 0 0.25 0.25 {}
