ls_flip level shifter and attenuator driver transient
* ---------------------------------------------------------------------------
* ls_flip.sp  level shifter flip and its pull-down margin
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supplies ------------------------------------------------------------------
VDD   vdds 0 {vdd}
RDD   vdds vdd 1
VDDL  vddls 0 {vddl}
RDDL  vddls vddl 1
VCM   vcma 0 1.0

* ---- drive rail, the leaves' supply, its current read in VRAIL -----------------
VREF  vref_src 0 {vref}
RREF  vref_src vref 1k
XREG  vdd vref vdrv vdrv 0 vdrv_reg
VRAIL vdrv rail 0

* ---- VDDL logic edge, 200 ps, through 500 ohm -------------------------------
VIN   ins 0 pulse(0 {vddl} 20n 200p 200p 130n 400n)
RIN   ins in 500

* ---- device under test: ls, one at_drv, the 8 dB cell as its load ------------
XLS   in a ab rail vddl 0 ls
XDRV  a ab ser shu rail 0 at_drv
XCELL inp inn outp outn ser shu 0 at_pi8
RBIP  inp  vcma 5k
RBIN  inn  vcma 5k
RBOP  outp vcma 5k
RBON  outn vcma 5k

.csparam vddc = {vdd}
.csparam vddlc = {vddl}

.control
save v(in) v(a) v(ab) v(ser) v(shu) v(rail) i(vrail) i(vddl)

* ---- pull-down threshold sigma from the kit's mismatch model ----------------
* sg13_hv_nmos draws delvto with a sigma of 7 mV um over sqrt(W L). The
* constant is held here because the corner libraries load no mismatch
* parameters. Set before the first analysis, so it lives in the const plot.
let pd_w_um = @n.xls.xmn1.nsg13_hv_nmos[w] * 1e6
let pd_l_um = @n.xls.xmn1.nsg13_hv_nmos[l] * 1e6
let pd_sigma_mv = 7 / sqrt(pd_w_um * pd_l_um)
let shift_3s = 3 * pd_sigma_mv / 1000
let hl = vddlc / 2
let hh = vddc / 2
let flip_ok = 0
let shift_low = -0.3
let shift_high = 0.6
let trial = 0
let halving = 0

* ---- nominal devices ----------------------------------------------------------
* Flipped means each edge has passed half the rail one 50 MHz clock (20 ns)
* after its input edge. Edges are timed only where the latch flipped, so a
* latch that holds leaves its figures to fail rather than voiding the run.
tran 20p 300n
meas tran rail_v find v(rail) at=10n
let hh = rail_v / 2

meas tran a_up find v(a) at=40.2n
meas tran a_down find v(a) at=170.4n
let ls_flips = (a_up gt hh) * (a_down lt hh)
meas tran a_high_v find v(a) at=148n
meas tran ab_low_v find v(ab) at=148n
meas tran a_low_v find v(a) at=298n
meas tran ser_low_v find v(ser) at=148n
meas tran shu_high_v find v(shu) at=148n
meas tran i_high avg i(vrail) from=140n to=149n
meas tran i_low avg i(vrail) from=290n to=299n
meas tran il_low avg i(vddl) from=290n to=299n
let idd_high_na = i_high * 1e9
let idd_low_na = i_low * 1e9
let iddl_low_na = -il_low * 1e9
print ls_flips a_high_v ab_low_v a_low_v ser_low_v shu_high_v
print idd_high_na idd_low_na iddl_low_na

if ls_flips > 0
  meas tran t_rise trig v(in) val=$&hl rise=1 targ v(a) val=$&hh rise=1
  meas tran t_fall trig v(in) val=$&hl fall=1 targ v(a) val=$&hh fall=1
  meas tran t_ser trig v(in) val=$&hl rise=1 targ v(ser) val=$&hh fall=1
  meas tran t_shu trig v(in) val=$&hl rise=1 targ v(shu) val=$&hh rise=1
  let ls_rise_ns = t_rise * 1e9
  let ls_fall_ns = t_fall * 1e9
  let ser_fall_ns = t_ser * 1e9
  let shu_rise_ns = t_shu * 1e9
  print ls_rise_ns ls_fall_ns ser_fall_ns shu_rise_ns
end

* ---- both pull-downs 3 sigma weak ---------------------------------------------
* Each edge is a fight of one pull-down against the cross pmos it must
* overcome, so raising both thresholds makes both edges hardest.
alter @n.xls.xmn1.nsg13_hv_nmos[delvto] = $&shift_3s
alter @n.xls.xmn2.nsg13_hv_nmos[delvto] = $&shift_3s
tran 20p 300n
meas tran a_up find v(a) at=40.2n
meas tran a_down find v(a) at=170.4n
let ls_flips_3s = (a_up gt hh) * (a_down lt hh)
print pd_sigma_mv ls_flips_3s
if ls_flips_3s > 0
  meas tran t_rise_3s trig v(in) val=$&hl rise=1 targ v(a) val=$&hh rise=1
  meas tran t_fall_3s trig v(in) val=$&hl fall=1 targ v(a) val=$&hh fall=1
  let ls_rise_3s_ns = t_rise_3s * 1e9
  let ls_fall_3s_ns = t_fall_3s * 1e9
  print ls_rise_3s_ns ls_fall_3s_ns
end

* ---- threshold shift at which the latch stops flipping -------------------------
* Bisection over the shift of both pull-downs from -0.3 to 0.6 V, 12
* halvings. The margin is what is left beyond 3 sigma, in sigma.
while halving < 12
  let trial = (shift_low + shift_high) / 2
  alter @n.xls.xmn1.nsg13_hv_nmos[delvto] = $&trial
  alter @n.xls.xmn2.nsg13_hv_nmos[delvto] = $&trial
  tran 20p 175n
  meas tran a_up find v(a) at=40.2n
  meas tran a_down find v(a) at=170.4n
  let flip_ok = (a_up gt hh) * (a_down lt hh)
  if flip_ok > 0
    let shift_low = trial
  else
    let shift_high = trial
  end
  let halving = halving + 1
end
let pd_shift_max_mv = shift_low * 1000
let flip_margin_sigma = pd_shift_max_mv / pd_sigma_mv - 3
print pd_shift_max_mv flip_margin_sigma
.endc
.end
