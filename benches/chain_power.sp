chain_power: static power of the macro
* ---------------------------------------------------------------------------
* chain_power.sp  static power after reset, clock stopped, no RF
* ---------------------------------------------------------------------------

.include spice/coil_pair.spice
.include spice/dl_cell.spice
.include spice/dl.spice
.include spice/at.spice
.include spice/trim_top.spice
.include spice/chain.spice
.include spice/ctrl.spice

* ---- supplies and reference -----------------------------------------------
vdd   vdd   0 dc {vdd}
vddl  vddl  0 dc {vddl}
vrefs vrefs 0 dc {vref}
rref  vrefs vref 1k

* ---- logic inputs: reset pulse, then everything still ---------------------
vrst  rst_s 0 pwl(0 0 20n 0 20.1n {vddl})
rrst  rst_s rst_n 50
vclk  clk   0 dc 0
vupd  upd   0 dc 0
vcode code  0 dc 0

* ---- RF ports, terminated, no signal --------------------------------------
csp inp  inp_port  50p
csn inn  inn_port  50p
rsp inp_port  0 50
rsn inn_port  0 50
cop outp outp_port 50p
con outn outn_port 50p
rlp outp_port 0 50
rln outn_port 0 50

xdut inp inn outp outn vdd vddl 0 vref clk rst_n upd
+ code code code code code code code code code code code code code err aligner
cerr err 0 10f

.option method=gear reltol=1e-4
.control
save i(vdd) i(vddl) i(vrefs) vdd vddl vrefs
tran 1n 5u
let p_vdd  = -v(vdd) * i(vdd)
let p_vddl = -v(vddl) * i(vddl)
let p_vref = -v(vrefs) * i(vrefs)
meas tran pdd  avg p_vdd  from=4u to=5u
meas tran pddl avg p_vddl from=4u to=5u
meas tran pref avg p_vref from=4u to=5u
meas tran idd  avg i(vdd)   from=4u to=5u
meas tran iddl avg i(vddl)  from=4u to=5u
meas tran iref avg i(vrefs) from=4u to=5u
let static = (pdd + pddl + pref) * 1e6
let vdd_ua = -idd * 1e6
let vddl_ua = -iddl * 1e6
let vref_ua = -iref * 1e6
echo "static_uw = $&static"
echo "vdd_ua = $&vdd_ua"
echo "vddl_ua = $&vddl_ua"
echo "vref_ua = $&vref_ua"
.endc
.end
