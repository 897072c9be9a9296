v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {at_pi2.sch  2 dB switched pi cell, bridged R2} 0 -200 0 0 0.5 0.5 {}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R2P w=17.3e-6 l=0.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l15 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l16 sig_type=std_logic lab=OUTP}
T {R2 17.0 ohm across the bypass, no arm switch: its loss in the reference state is R2 and Ron in parallel (Design of Programmable Phase Shifters and Attenuators in 130nm CMOS Technology, section 3.2, eq. 3.11)} -40 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2N w=17.3e-6 l=0.865e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 200 30 0 0 {name=l18 sig_type=std_logic lab=OUTN}
T {R2 of line N} 160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSP l=0.45u w=112.3u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X ad=22.98p as=22.98p pd=126.3u ps=126.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 420 -30 0 0 {name=l19 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 0 0 0 {name=l21 sig_type=std_logic lab=GSP}
C {lab_pin.sym} 420 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {series bypass 112.3 um, sized on R2: Ron 18.0 ohm at tt} 360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSN l=0.45u w=112.3u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X ad=22.98p as=22.98p pd=126.3u ps=126.3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 620 -30 0 0 {name=l23 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l24 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=GSN}
C {lab_pin.sym} 620 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {series bypass, line N} 560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RGSP w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l27 sig_type=std_logic lab=SER}
C {lab_pin.sym} 800 30 0 0 {name=l28 sig_type=std_logic lab=GSP}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RGSN w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 sig_type=std_logic lab=SER}
C {lab_pin.sym} 1000 30 0 0 {name=l30 sig_type=std_logic lab=GSN}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1AP w=2e-6 l=2.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l31 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1200 30 0 0 {name=l32 sig_type=std_logic lab=XA}
T {R1 half 296.8 ohm: both halves and the shunt Ron at tt make R1 665 ohm, centred on the extracted core from ff_cold to ss_hot (Design of Programmable Phase Shifters and Attenuators in 130nm CMOS Technology, section 3.2, eq. 3.10)} 1160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MHA l=0.6u w=46.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=8.892p as=13.34p pd=48.32u ps=72.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1420 30 0 0 {name=l34 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=GHA}
C {lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {shunt 46.8 um, L 0.6 um for its on-state VDS: Ron 71 ohm at tt} 1360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1AN w=2e-6 l=2.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l37 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1600 30 0 0 {name=l38 sig_type=std_logic lab=INN}
T {other half of R1} 1560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RGHA w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l39 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 1800 30 0 0 {name=l40 sig_type=std_logic lab=GHA}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 1760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1BP w=2e-6 l=2.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l41 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2000 30 0 0 {name=l42 sig_type=std_logic lab=XB}
T {R1 half 296.8 ohm, as R1AP} 1960 50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MHB l=0.6u w=46.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X ad=8.892p as=13.34p pd=48.32u ps=72.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 -30 0 0 {name=l43 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2220 30 0 0 {name=l44 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2180 0 0 0 {name=l45 sig_type=std_logic lab=GHB}
C {lab_pin.sym} 2220 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {shunt at the virtual ground, as MHA} 2160 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1BN w=2e-6 l=2.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l47 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2400 30 0 0 {name=l48 sig_type=std_logic lab=OUTN}
T {other half of R1} 2360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=RGHB w=0.5e-6 l=23.08e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l49 sig_type=std_logic lab=SHU}
C {lab_pin.sym} 2600 30 0 0 {name=l50 sig_type=std_logic lab=GHB}
T {gate bootstrap 12 kohm, above 10 kohm at ff_cold} 2560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4400 0 0 0 {name=CR1AP model=cap_cmim w=8.86e-6 l=8.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=lCR1APa sig_type=std_logic lab=INP}
C {lab_pin.sym} 4400 30 0 0 {name=lCR1APb sig_type=std_logic lab=XA}
T {about 118 fF across an R1 half, top plate on the line: step and phase of the attenuating state flat to 3 GHz} 4360 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4600 0 0 0 {name=CR1AN model=cap_cmim w=8.86e-6 l=8.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4600 -30 0 0 {name=lCR1ANa sig_type=std_logic lab=INN}
C {lab_pin.sym} 4600 30 0 0 {name=lCR1ANb sig_type=std_logic lab=YA}
T {as CR1AP, top plate on line N} 4560 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CR1BP model=cap_cmim w=8.86e-6 l=8.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=lCR1BPa sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 4800 30 0 0 {name=lCR1BPb sig_type=std_logic lab=XB}
T {as CR1AP} 4760 50 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 5000 0 0 0 {name=CR1BN model=cap_cmim w=8.86e-6 l=8.86e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 0 {name=lCR1BNa sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 5000 30 0 0 {name=lCR1BNb sig_type=std_logic lab=YB}
T {as CR1AN} 4960 50 0 0 0.25 0.25 {}
