v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim.sch  varactor off-level reference string} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=VREF}
C {lab_pin.sym} -400 -250 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VCMD}
C {lab_pin.sym} -400 -220 0 0 {name=l4 sig_type=std_logic lab=VCMD}
C {iopin.sym} -400 -190 0 0 {name=p5 lab=VCMA}
C {lab_pin.sym} -400 -190 0 0 {name=l6 sig_type=std_logic lab=VCMA}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=VTRIM}
C {lab_pin.sym} -400 -160 0 0 {name=l8 sig_type=std_logic lab=VTRIM}
C {iopin.sym} -400 -130 0 0 {name=p9 lab=S0}
C {lab_pin.sym} -400 -130 0 0 {name=l10 sig_type=std_logic lab=S0}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=S0B}
C {lab_pin.sym} -400 -100 0 0 {name=l12 sig_type=std_logic lab=S0B}
C {iopin.sym} -400 -70 0 0 {name=p13 lab=S1}
C {lab_pin.sym} -400 -70 0 0 {name=l14 sig_type=std_logic lab=S1}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=S1B}
C {lab_pin.sym} -400 -40 0 0 {name=l16 sig_type=std_logic lab=S1B}
C {iopin.sym} -400 -10 0 0 {name=p17 lab=S2}
C {lab_pin.sym} -400 -10 0 0 {name=l18 sig_type=std_logic lab=S2}
C {iopin.sym} -400 20 0 0 {name=p19 lab=S2B}
C {lab_pin.sym} -400 20 0 0 {name=l20 sig_type=std_logic lab=S2B}
C {iopin.sym} -400 50 0 0 {name=p21 lab=VDD}
C {lab_pin.sym} -400 50 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p23 lab=VSS}
C {lab_pin.sym} -400 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {RTOP 12 kohm: string 14 uA at tt from VREF through the bench 1 kohm} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTOP w=1e-6 l=46.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l25 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l26 sig_type=std_logic lab=NG}
T {sets VCMD near 2.1 V} 10 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=ROFFSET w=1e-6 l=57.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l27 sig_type=std_logic lab=NG}
C {lab_pin.sym} 0 230 0 0 {name=l28 sig_type=std_logic lab=VCMD}
T {ROFFSET 14.8 kohm: lifts the replica gate 0.2 V above VCMD, so tap 0 sits where an off slice is fully off} 10 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MREP l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X ad=7.6p as=9.5p pd=46.1u ps=57.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} 20 430 0 0 {name=l30 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {replica: slice L 1 um and 5 um fingers, body VSS; W 40 um tracks the C-V foot within 10 mV over the corners} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RTAP0 w=2e-6 l=16.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l33 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 300 30 0 0 {name=l34 sig_type=std_logic lab=TAP1}
T {tap 0 to 1, 30.5 mV: near fully off the foot is flat, so this tap is widest for about 2 ps of range} 310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RTAP1 w=2e-6 l=7.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l35 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 300 230 0 0 {name=l36 sig_type=std_logic lab=TAP2}
T {tap 1 to 2, 14.3 mV} 310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RTAP2 w=2e-6 l=5.41e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l37 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 300 430 0 0 {name=l38 sig_type=std_logic lab=TAP3}
T {tap 2 to 3, 10.1 mV} 310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RTAP3 w=2e-6 l=4.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l39 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 300 630 0 0 {name=l40 sig_type=std_logic lab=TAP4}
T {tap 3 to 4, 8.0 mV} 310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 800 0 0 {name=RTAP4 w=2e-6 l=3.54e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 770 0 0 {name=l41 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 300 830 0 0 {name=l42 sig_type=std_logic lab=TAP5}
T {tap 4 to 5, 6.8 mV} 310 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RTAP5 w=2e-6 l=3.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l43 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 300 1030 0 0 {name=l44 sig_type=std_logic lab=TAP6}
T {tap 5 to 6, 5.9 mV} 310 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RTAP6 w=2e-6 l=2.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l45 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 300 1230 0 0 {name=l46 sig_type=std_logic lab=TAP7}
T {tap 6 to 7, 5.3 mV: the steepest tap, still about 2 ps of range} 310 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RMID w=1e-6 l=68.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l47 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 600 30 0 0 {name=l48 sig_type=std_logic lab=VCMA}
T {RMID 17.6 kohm: drops the ladder foot to VCMA} 610 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBOT0 w=1e-6 l=69.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l49 sig_type=std_logic lab=VCMA}
C {lab_pin.sym} 600 230 0 0 {name=l50 sig_type=std_logic lab=NB1}
T {VCMA near 1.0 V, four equal pieces of 17.8 kohm} 610 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=RBOT1 w=1e-6 l=69.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l51 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 600 430 0 0 {name=l52 sig_type=std_logic lab=NB2}
T {RBOT piece 2 of 4} 610 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RBOT2 w=1e-6 l=69.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l53 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 600 630 0 0 {name=l54 sig_type=std_logic lab=NB3}
T {RBOT piece 3 of 4} 610 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RBOT3 w=1e-6 l=69.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l55 sig_type=std_logic lab=NB3}
C {lab_pin.sym} 600 830 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {RBOT piece 4 of 4} 610 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN00 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 -30 0 0 {name=l57 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 1020 30 0 0 {name=l58 sig_type=std_logic lab=N00}
C {lab_pin.sym} 980 0 0 0 {name=l59 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1020 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP00 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 sig_type=std_logic lab=N00}
C {lab_pin.sym} 1220 30 0 0 {name=l62 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 1180 0 0 0 {name=l63 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1220 0 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN01 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 170 0 0 {name=l65 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1020 230 0 0 {name=l66 sig_type=std_logic lab=N00}
C {lab_pin.sym} 980 200 0 0 {name=l67 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP01 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 170 0 0 {name=l69 sig_type=std_logic lab=N00}
C {lab_pin.sym} 1220 230 0 0 {name=l70 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 1180 200 0 0 {name=l71 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1220 200 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MN02 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 370 0 0 {name=l73 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1020 430 0 0 {name=l74 sig_type=std_logic lab=N01}
C {lab_pin.sym} 980 400 0 0 {name=l75 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1020 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP02 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 370 0 0 {name=l77 sig_type=std_logic lab=N01}
C {lab_pin.sym} 1220 430 0 0 {name=l78 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 1180 400 0 0 {name=l79 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1220 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MN03 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 570 0 0 {name=l81 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1020 630 0 0 {name=l82 sig_type=std_logic lab=N01}
C {lab_pin.sym} 980 600 0 0 {name=l83 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP03 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 570 0 0 {name=l85 sig_type=std_logic lab=N01}
C {lab_pin.sym} 1220 630 0 0 {name=l86 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 1180 600 0 0 {name=l87 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1220 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MN04 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 770 0 0 {name=l89 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1020 830 0 0 {name=l90 sig_type=std_logic lab=N02}
C {lab_pin.sym} 980 800 0 0 {name=l91 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1020 800 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP04 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 770 0 0 {name=l93 sig_type=std_logic lab=N02}
C {lab_pin.sym} 1220 830 0 0 {name=l94 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 1180 800 0 0 {name=l95 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1220 800 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MN05 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 970 0 0 {name=l97 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1020 1030 0 0 {name=l98 sig_type=std_logic lab=N02}
C {lab_pin.sym} 980 1000 0 0 {name=l99 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP05 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 970 0 0 {name=l101 sig_type=std_logic lab=N02}
C {lab_pin.sym} 1220 1030 0 0 {name=l102 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 1180 1000 0 0 {name=l103 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1220 1000 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MN06 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1020 1230 0 0 {name=l106 sig_type=std_logic lab=N03}
C {lab_pin.sym} 980 1200 0 0 {name=l107 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MP06 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=N03}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MN07 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1020 1370 0 0 {name=l113 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1020 1430 0 0 {name=l114 sig_type=std_logic lab=N03}
C {lab_pin.sym} 980 1400 0 0 {name=l115 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 1400 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 960 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MP07 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1220 1370 0 0 {name=l117 sig_type=std_logic lab=N03}
C {lab_pin.sym} 1220 1430 0 0 {name=l118 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 1180 1400 0 0 {name=l119 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1220 1400 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1160 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=MN10 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1570 0 0 {name=l121 sig_type=std_logic lab=N00}
C {lab_pin.sym} 1520 1630 0 0 {name=l122 sig_type=std_logic lab=N10}
C {lab_pin.sym} 1480 1600 0 0 {name=l123 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1520 1600 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1460 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1600 0 0 {name=MP10 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 1570 0 0 {name=l125 sig_type=std_logic lab=N10}
C {lab_pin.sym} 1720 1630 0 0 {name=l126 sig_type=std_logic lab=N00}
C {lab_pin.sym} 1680 1600 0 0 {name=l127 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1720 1600 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1660 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=MN11 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1770 0 0 {name=l129 sig_type=std_logic lab=N01}
C {lab_pin.sym} 1520 1830 0 0 {name=l130 sig_type=std_logic lab=N10}
C {lab_pin.sym} 1480 1800 0 0 {name=l131 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1520 1800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1460 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1800 0 0 {name=MP11 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 1770 0 0 {name=l133 sig_type=std_logic lab=N10}
C {lab_pin.sym} 1720 1830 0 0 {name=l134 sig_type=std_logic lab=N01}
C {lab_pin.sym} 1680 1800 0 0 {name=l135 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1720 1800 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1660 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=MN12 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 1970 0 0 {name=l137 sig_type=std_logic lab=N02}
C {lab_pin.sym} 1520 2030 0 0 {name=l138 sig_type=std_logic lab=N11}
C {lab_pin.sym} 1480 2000 0 0 {name=l139 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1520 2000 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1460 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2000 0 0 {name=MP12 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 1970 0 0 {name=l141 sig_type=std_logic lab=N11}
C {lab_pin.sym} 1720 2030 0 0 {name=l142 sig_type=std_logic lab=N02}
C {lab_pin.sym} 1680 2000 0 0 {name=l143 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1720 2000 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1660 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=MN13 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1520 2170 0 0 {name=l145 sig_type=std_logic lab=N03}
C {lab_pin.sym} 1520 2230 0 0 {name=l146 sig_type=std_logic lab=N11}
C {lab_pin.sym} 1480 2200 0 0 {name=l147 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1520 2200 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1460 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2200 0 0 {name=MP13 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1720 2170 0 0 {name=l149 sig_type=std_logic lab=N11}
C {lab_pin.sym} 1720 2230 0 0 {name=l150 sig_type=std_logic lab=N03}
C {lab_pin.sym} 1680 2200 0 0 {name=l151 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1720 2200 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 1660 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=MN20 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2370 0 0 {name=l153 sig_type=std_logic lab=N10}
C {lab_pin.sym} 2020 2430 0 0 {name=l154 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 1980 2400 0 0 {name=l155 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2020 2400 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1960 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2400 0 0 {name=MP20 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 2370 0 0 {name=l157 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 2220 2430 0 0 {name=l158 sig_type=std_logic lab=N10}
C {lab_pin.sym} 2180 2400 0 0 {name=l159 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2220 2400 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 2160 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2600 0 0 {name=MN21 l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 2570 0 0 {name=l161 sig_type=std_logic lab=N11}
C {lab_pin.sym} 2020 2630 0 0 {name=l162 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 1980 2600 0 0 {name=l163 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2020 2600 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {tree nmos, about 0.5 kohm at ss_hot} 1960 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 2600 0 0 {name=MP21 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X ad=1.9p as=3.4p pd=10.76u ps=21.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2220 2570 0 0 {name=l165 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 2220 2630 0 0 {name=l166 sig_type=std_logic lab=N11}
C {lab_pin.sym} 2180 2600 0 0 {name=l167 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2220 2600 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {tree pmos, n-well on VDD} 2160 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MCTRIM l=10u w=4800u ng=480 m=1 model=sg13_hv_nmos spiceprefix=X ad=912p as=915p pd=4982u ps=5003u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 -30 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 0 0 0 {name=l171 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 2020 0 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {C_TRIM about 4.2 fF/um2, sized for the dip of a 12 pC update} 1960 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MCCMD l=10u w=4800u ng=480 m=1 model=sg13_hv_nmos spiceprefix=X ad=912p as=915p pd=4982u ps=5003u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 270 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 330 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 300 0 0 {name=l175 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} 2020 300 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {VCMD decoupling for 4 pC a line} 1960 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MCCMA l=10u w=1200u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X ad=228p as=231p pd=1246u ps=1266u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2020 570 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 630 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l179 sig_type=std_logic lab=VCMA}
C {lab_pin.sym} 2020 600 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {VCMA decoupling for the attenuator gate charge} 1960 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l181 sig_type=std_logic lab=TAP0}
C {lab_pin.sym} 2400 30 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l183 sig_type=std_logic lab=TAP1}
C {lab_pin.sym} 2500 30 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l185 sig_type=std_logic lab=TAP2}
C {lab_pin.sym} 2600 30 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l187 sig_type=std_logic lab=TAP3}
C {lab_pin.sym} 2700 30 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l189 sig_type=std_logic lab=TAP4}
C {lab_pin.sym} 2800 30 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l191 sig_type=std_logic lab=TAP5}
C {lab_pin.sym} 2900 30 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l193 sig_type=std_logic lab=TAP6}
C {lab_pin.sym} 3000 30 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3100 -30 0 0 {name=l195 sig_type=std_logic lab=TAP7}
C {lab_pin.sym} 3100 30 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l197 sig_type=std_logic lab=N00}
C {lab_pin.sym} 3200 30 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 0 {name=l199 sig_type=std_logic lab=N01}
C {lab_pin.sym} 3300 30 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l201 sig_type=std_logic lab=N02}
C {lab_pin.sym} 3400 30 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l203 sig_type=std_logic lab=N03}
C {lab_pin.sym} 3500 30 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l205 sig_type=std_logic lab=N10}
C {lab_pin.sym} 3600 30 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3700 0 0 0 {name=CW13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 0 {name=l207 sig_type=std_logic lab=N11}
C {lab_pin.sym} 3700 30 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=CWT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l209 sig_type=std_logic lab=VTRIM}
C {lab_pin.sym} 2400 330 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 300 0 0 {name=CWD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l211 sig_type=std_logic lab=VCMD}
C {lab_pin.sym} 2500 330 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 300 0 0 {name=CWA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l213 sig_type=std_logic lab=VCMA}
C {lab_pin.sym} 2600 330 0 0 {name=l214 sig_type=std_logic lab=VSS}
