at_p1db attenuator input P1dB at 2 GHz, reference state
* ---------------------------------------------------------------------------
* at_p1db.sp  attenuator compression, reference state
* ---------------------------------------------------------------------------

.include spice/at.spice
.option method=gear reltol=1e-4
.csparam vddc = {vdd}

* ---- differential 2 GHz source, 50 ohm a line, AC-coupled ---------------------
VSP  sp 0 dc 0 sin(0 0.01 2e9)
VSN  sn 0 dc 0 sin(0 -0.01 2e9)
RSP  sp sp1 50
RSN  sn sn1 50
CSP  sp1 inp 20p
CSN  sn1 inn 20p

* ---- 50 ohm loads, AC-coupled ----------------------------------------------------
CLP  outp lp 20p
CLN  outn ln 20p
RLP  lp 0 50
RLN  ln 0 50

* ---- supplies, common mode, reference state --------------------------------------
VDD  vdd 0 {vdd}
VCM  vcms 0 1.0
RCM  vcms vcma 500
CCM  vcma 0 20p
VA0  a0 0 0
VA0B a0b 0 {vdd}
VA1  a1 0 0
VA1B a1b 0 {vdd}
VA2  a2 0 0
VA2B a2b 0 {vdd}
VA3  a3 0 0
VA3B a3b 0 {vdd}
VA4  a4 0 0
VA4B a4b 0 {vdd}

XDUT inp inn outp outn a0 a0b a1 a1b a2 a2b a3 a3b a4 a4b vcma vdd 0 at

.control
save v(lp) v(ln) v(inp) v(xdut.n1p)
let pin = -10
let gain0 = 0
let p1db_in_dbm = 0
let gain_prev = 0
let pin_prev = 0
let found = 0
let comp_14dbm_db = 0
while pin < 25
  let amp = sqrt(200 * 1e-3 * 10 ^ (pin / 10))
  let amn = -amp
  alter @vsp[sin] = [ 0 $&amp 2e9 ]
  alter @vsn[sin] = [ 0 $&amn 2e9 ]
  tran 2p 6n 0 2p
  linearize v(lp) v(ln) v(inp)
  let win = time ge 4e-9
  let vd = v(lp) - v(ln)
  let ph = 2 * pi * 2e9 * time
  let cr = 2 * mean(vd * cos(ph) * win) / mean(win)
  let ci = 2 * mean(vd * sin(ph) * win) / mean(win)
  let pout = (cr ^ 2 + ci ^ 2) / 200
  let gain = 10 * log10(pout) - pin + 30
  if pin < -9
    let gain0 = gain
  end
  let comp = gain0 - gain
  if pin = 14
    let comp_14dbm_db = comp
  end
  if found = 0
    if comp ge 1
      let p1db_in_dbm = pin_prev + (pin - pin_prev) * (1 - (gain0 - gain_prev)) / (gain_prev - gain)
      let found = 1
    end
  end
  echo pin_dbm $&pin gain_db $&gain compression_db $&comp
  let gain_prev = gain
  let pin_prev = pin
  if pin < 5
    let pin = pin + 16
  else
    let pin = pin + 2
  end
end
if found = 0
  echo no 1 dB compression up to 24 dBm, figure set to 24
  let p1db_in_dbm = 24
end
let il_small_db = -gain0
print p1db_in_dbm comp_14dbm_db il_small_db
.endc
.end
