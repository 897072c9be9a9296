* ---------------------------------------------------------------------------
* soa_toy_drawn.spice  flat extraction of the toy block
* ---------------------------------------------------------------------------

.subckt toy_block INP OUTP A VDD VSS
X0 ser A VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X1 ser A VDD VDD sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.6u
X2 INP x8_gs OUTP VSS sg13_hv_nmos ad=1.9p pd=10.4u as=1.9p ps=10.4u w=5u l=0.45u
X3 OUTP x8_gs INP VSS sg13_hv_nmos ad=1.9p pd=10.4u as=1.9p ps=10.4u w=5u l=0.45u
X4 ser x8_gs VSS rppd l=23.08u w=0.5u
C0 ser VSS 2f
.ends toy_block
