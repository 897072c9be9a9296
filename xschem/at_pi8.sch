v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {at_pi8.sch  8 dB switched pi cell} 0 -200 0 0 0.5 0.5 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -300 -100 0 0 {name=l2 sig_type=std_logic lab=INP}
C {iopin.sym} -300 -130 0 0 {name=p3 lab=INN}
C {lab_pin.sym} -300 -130 0 0 {name=l4 sig_type=std_logic lab=INN}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=OUTP}
C {lab_pin.sym} -300 -160 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {iopin.sym} -300 -190 0 0 {name=p7 lab=OUTN}
C {lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=SER}
C {lab_pin.sym} -300 -220 0 0 {name=l10 sig_type=std_logic lab=SER}
C {iopin.sym} -300 -250 0 0 {name=p11 lab=SHU}
C {lab_pin.sym} -300 -250 0 0 {name=l12 sig_type=std_logic lab=SHU}
C {iopin.sym} -300 -280 0 0 {name=p13 lab=VSS}
C {lab_pin.sym} -300 -280 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRP l=0.6u w=100.32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=19.06p as=23.83p pd=103.4u ps=129.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=MP}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=GRP}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {R2 arm switch 100.32 um, L 0.6 um for its on-state VDS: Ron 33.3 ohm at tt, its rise to ss_hot following the bypass} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MRN l=0.6u w=100.32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=19.06p as=23.83p pd=103.4u ps=129.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 220 -30 0 0 {name=l19 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 30 0 0 {name=l20 sig_type=std_logic lab=MN}
C {lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=GRN}
C {lab_pin.sym} 220 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {R2 arm switch, line N} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RGRP w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l23 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 400 30 0 0 {name=l24 sig_type=std_logic lab=GRP}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RGRN w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=GRN}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2P w=8.64e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l27 sig_type=std_logic lab=MP}
C {lab_pin.sym} 800 30 0 0 {name=l28 sig_type=std_logic lab=OUTP}
T {R2 23.1 ohm: R2 plus the arm Ron at tt is 56.5 ohm, centred on the extracted core (Design of Programmable Phase Shifters and Attenuators in 130nm CMOS Technology, section 3.2, eq. 3.11)} 760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2N w=8.64e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1000 30 0 0 {name=l30 sig_type=std_logic lab=OUTN}
T {R2 of line N} 960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MSP l=0.45u w=468u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X ad=88.92p as=95.76p pd=477.9u ps=514.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 30 0 0 {name=l32 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 1220 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {series bypass 468 um at L 0.45 um: Ron 5.0 ohm at tt, on-state VDS about 0.17 V at 13 dBm and ss_hot, under the 0.2 V of the length exemption; the input coil takes its capacitance} 1160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MSN l=0.45u w=468u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X ad=88.92p as=95.76p pd=477.9u ps=514.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1420 30 0 0 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1380 0 0 0 {name=l37 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 1420 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {series bypass, line N} 1360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RGSP w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l39 sig_type=std_logic lab=SER}
C {lab_pin.sym} 1600 30 0 0 {name=l40 sig_type=std_logic lab=GSP}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 1560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RGSN w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l41 sig_type=std_logic lab=SER}
C {lab_pin.sym} 1800 30 0 0 {name=l42 sig_type=std_logic lab=GSN}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 1760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1AP w=4e-6 l=0.685e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2000 30 0 0 {name=l44 sig_type=std_logic lab=XA}
T {R1 half 62.0 ohm: both halves and the shunt Ron at tt make R1 222 ohm, centred on the extracted core from ff_cold to ss_hot (Design of Programmable Phase Shifters and Attenuators in 130nm CMOS Technology, section 3.2, eq. 3.10)} 1960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MHA l=0.6u w=34.08u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=6.475p as=12.95p pd=34.84u ps=69.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 -30 0 0 {name=l45 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2220 30 0 0 {name=l46 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2180 0 0 0 {name=l47 sig_type=std_logic lab=GHA}
C {lab_pin.sym} 2220 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {shunt 34.08 um, L 0.6 um for its on-state VDS: Ron 98 ohm at tt} 2160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1AN w=4e-6 l=0.685e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l49 sig_type=std_logic lab=YA}
C {lab_pin.sym} 2400 30 0 0 {name=l50 sig_type=std_logic lab=INN}
T {other half of R1} 2360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RGHA w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l51 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 2600 30 0 0 {name=l52 sig_type=std_logic lab=GHA}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 2560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R1BP w=4e-6 l=0.685e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l53 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2800 30 0 0 {name=l54 sig_type=std_logic lab=XB}
T {R1 half 62.0 ohm, as R1AP} 2760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MHB l=0.6u w=34.08u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=6.475p as=12.95p pd=34.84u ps=69.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3020 -30 0 0 {name=l55 sig_type=std_logic lab=XB}
C {lab_pin.sym} 3020 30 0 0 {name=l56 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2980 0 0 0 {name=l57 sig_type=std_logic lab=GHB}
C {lab_pin.sym} 3020 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {shunt at the virtual ground, as MHA} 2960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R1BN w=4e-6 l=0.685e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l59 sig_type=std_logic lab=YB}
C {lab_pin.sym} 3200 30 0 0 {name=l60 sig_type=std_logic lab=OUTN}
T {other half of R1} 3160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RGHB w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l61 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 3400 30 0 0 {name=l62 sig_type=std_logic lab=GHB}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 3360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=CR1AP model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=lCR1APa sig_type=std_logic lab=INP}
C {lab_pin.sym} 4400 30 0 0 {name=lCR1APb sig_type=std_logic lab=XA}
T {about 225 fF across an R1 half, top plate on the line: step and phase of the attenuating state flat to 3 GHz} 4360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=CR1AN model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=lCR1ANa sig_type=std_logic lab=INN}
C {lab_pin.sym} 4600 30 0 0 {name=lCR1ANb sig_type=std_logic lab=YA}
T {as CR1AP, top plate on line N} 4560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CR1BP model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=lCR1BPa sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4800 30 0 0 {name=lCR1BPb sig_type=std_logic lab=XB}
T {as CR1AP} 4760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=CR1BN model=cap_cmim w=12.25e-6 l=12.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=lCR1BNa sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 5000 30 0 0 {name=lCR1BNb sig_type=std_logic lab=YB}
T {as CR1AN} 4960 50 0 0 0.25 0.25 {}
