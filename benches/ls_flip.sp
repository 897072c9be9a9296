ls_flip level shifter and attenuator driver transient
* ---------------------------------------------------------------------------
* ls_flip.sp  level shifter flip into at_drv and an 8 dB cell
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supplies ------------------------------------------------------------------
VDD   vdds 0 {vdd}
RDD   vdds vdd 1
VDDL  vddls 0 {vddl}
RDDL  vddls vddl 1
VCM   vcma 0 1.0

* ---- VDDL logic edge, 200 ps, through 500 ohm -------------------------------
VIN   ins 0 pulse(0 {vddl} 20n 200p 200p 130n 400n)
RIN   ins in 500

* ---- device under test: ls, one at_drv, the 8 dB cell as its load ------------
XLS   in a ab vdd vddl 0 ls
XDRV  a ab ser shu vdd 0 at_drv
XCELL inp inn outp outn ser shu 0 at_pi8
RBIP  inp  vcma 5k
RBIN  inn  vcma 5k
RBOP  outp vcma 5k
RBON  outn vcma 5k

.csparam vddc = {vdd}
.csparam vddlc = {vddl}

.control
save v(in) v(a) v(ab) v(ser) v(shu) i(vdd) i(vddl)
tran 20p 300n
let hl = vddlc / 2
let hh = vddc / 2

* ---- edges -------------------------------------------------------------------
meas tran t_rise trig v(in) val=$&hl rise=1 targ v(a) val=$&hh rise=1
meas tran t_fall trig v(in) val=$&hl fall=1 targ v(a) val=$&hh fall=1
meas tran t_ser trig v(in) val=$&hl rise=1 targ v(ser) val=$&hh fall=1
meas tran t_shu trig v(in) val=$&hl rise=1 targ v(shu) val=$&hh rise=1

* ---- levels and idle current after settling ------------------------------------
meas tran a_high_v find v(a) at=148n
meas tran ab_low_v find v(ab) at=148n
meas tran a_low_v find v(a) at=298n
meas tran ser_low_v find v(ser) at=148n
meas tran shu_high_v find v(shu) at=148n
meas tran i_high avg i(vdd) from=140n to=149n
meas tran i_low avg i(vdd) from=290n to=299n
meas tran il_low avg i(vddl) from=290n to=299n

let ls_rise_ns = t_rise * 1e9
let ls_fall_ns = t_fall * 1e9
let ser_fall_ns = t_ser * 1e9
let shu_rise_ns = t_shu * 1e9
let idd_high_na = -i_high * 1e9
let idd_low_na = -i_low * 1e9
let iddl_low_na = -il_low * 1e9
print ls_rise_ns ls_fall_ns ser_fall_ns shu_rise_ns a_high_v ab_low_v a_low_v ser_low_v shu_high_v
print idd_high_na idd_low_na iddl_low_na
.endc
.end
