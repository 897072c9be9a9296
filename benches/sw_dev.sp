sw_dev switch device figures
* ---------------------------------------------------------------------------
* sw_dev.sp  hv nmos switch Ron.W and C/W
* ---------------------------------------------------------------------------

.param wsw=100u vcm=1.0

* on switch, 10 mV across it
Xon  don gon scm 0 sg13_hv_nmos w=100u l=0.45u ng=10 m=1 ad=19p as=22p pd=103.8u ps=124.4u
Vgon gon 0 {vdd}
Vcm  scm 0 {vcm}
Vdon don 0 {vcm+0.01}

* substrate capacitance, on and off: every terminal but the body moves together
Xcon dc gc dc bon sg13_hv_nmos w=100u l=0.45u ng=10 m=1 ad=19p as=22p pd=103.8u ps=124.4u
Xcof df gf df bof sg13_hv_nmos w=100u l=0.45u ng=10 m=1 ad=19p as=22p pd=103.8u ps=124.4u
Vdc  dc 0 dc {vcm} ac 1
Vgc  gc 0 dc {vdd} ac 1
Vdf  df 0 dc {vcm} ac 1
Vgf  gf 0 dc 0 ac 1
Vbon bon 0 0
Vbof bof 0 0

.control
op
let ron = 0.01 / (-i(vdon))
let ronw_kohm_um = ron * 100 / 1000
let ig_on_pa_um = -i(vgon) / 100 * 1e12
print ronw_kohm_um ig_on_pa_um
ac lin 1 2e9 2e9
let con_ff_um = abs(imag(i(vbon))) / (2 * pi * 2e9) / 100 * 1e15
let coff_ff_um = abs(imag(i(vbof))) / (2 * pi * 2e9) / 100 * 1e15
let ronc_on_ps = op1.ronw_kohm_um * 1e3 * con_ff_um * 1e-15 * 1e12
print con_ff_um coff_ff_um ronc_on_ps
.endc
.end
