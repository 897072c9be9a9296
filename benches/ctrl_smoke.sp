ctrl_smoke: decoder in d_cosim, reset and one load
* ---------------------------------------------------------------------------
* ctrl_smoke.sp  decoder in d_cosim, reset and one load
* ---------------------------------------------------------------------------

.include spice/ctrl.spice
vddl vddl 0 {vddl}
vclk clk 0 pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vddl})
vupd upd 0 pwl(0 0 22n 0 22.1n {vddl} 38n {vddl} 38.1n 0)
vd0 dc0 0 0
vd1 dc1 0 0
vd2 dc2 0 {vddl}
vd3 dc3 0 0
vd4 dc4 0 {vddl}
va ac 0 0
vt tc 0 {vddl}
xc clk rst_n upd dc0 dc1 dc2 dc3 dc4 ac ac ac ac ac tc tc tc
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 at0 at1 at2 at3 at4 ts0 ts1 ts2 err vddl 0 ctrl
.control
tran 100p 60n
meas tran th15_v find v(th15) at=8n
meas tran at4_v find v(at4) at=8n
meas tran ts2_v find v(ts2) at=8n
meas tran ts0_v find v(ts0) at=8n
meas tran th15_after find v(th15) at=50n
meas tran err_after find v(err) at=50n
meas tran ts0_after find v(ts0) at=50n
meas tran at4_after find v(at4) at=50n
.endc
.end
