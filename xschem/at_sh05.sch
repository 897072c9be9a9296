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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP w=2e-6 l=3.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=X}
T {half of the arm, 429.0 ohm: both halves and the shunt Ron at tt make 913.7 ohm, centred on the extracted core from ff_cold to ss_hot} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MH l=0.45u w=42u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=7.98p as=11.97p pd=43.52u ps=65.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=GH}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {shunt 42 um at L 0.45 um: on-state VDS about 0.12 V at 13 dBm, under 0.2 V} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=2e-6 l=3.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l15 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=N}
T {other half, as its twin} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RGH w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 600 30 0 0 {name=l18 sig_type=std_logic lab=GH}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CRP model=cap_cmim w=6.49e-6 l=6.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=lCRPa sig_type=std_logic lab=P}
C {lab_pin.sym} 1200 30 0 0 {name=lCRPb sig_type=std_logic lab=X}
T {about 63 fF across a resistor half, top plate on the line: step and phase of the on state flat to 3 GHz} 1160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CRN model=cap_cmim w=6.49e-6 l=6.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=lCRNa sig_type=std_logic lab=N}
C {lab_pin.sym} 1400 30 0 0 {name=lCRNb sig_type=std_logic lab=Y}
T {as CRP, top plate on line N} 1360 50 0 0 0.25 0.25 {}
