at_sp attenuator S-parameters, all 32 states
* ---------------------------------------------------------------------------
* at_sp.sp  attenuator S-parameters over the 32 states
* ---------------------------------------------------------------------------

.include spice/at.spice
.csparam vddc = {vdd}

* ---- ports: 1 INP, 2 OUTP, 3 INN, 4 OUTN, each behind 1 nF ------------------
V1  p1 0 dc 0 ac 1 portnum 1 z0 50
V2  p2 0 dc 0 ac 0 portnum 2 z0 50
V3  p3 0 dc 0 ac 0 portnum 3 z0 50
V4  p4 0 dc 0 ac 0 portnum 4 z0 50
CC1 p1 inp  1n
CC2 p2 outp 1n
CC3 p3 inn  1n
CC4 p4 outn 1n

* ---- supplies and common mode ------------------------------------------------
VDD  vdd 0 {vdd}
VCM  vcms 0 1.0
RCM  vcms vcma 500
CCM  vcma 0 20p

* ---- control pairs, set by the loop ------------------------------------------
VA0  a0  0 0
VA0B a0b 0 {vdd}
VA1  a1  0 0
VA1B a1b 0 {vdd}
VA2  a2  0 0
VA2B a2b 0 {vdd}
VA3  a3  0 0
VA3B a3b 0 {vdd}
VA4  a4  0 0
VA4B a4b 0 {vdd}

XDUT inp inn outp outn a0 a0b a1 a1b a2 a2b a3 a3b a4 a4b vcma vdd 0 at

.control
set wr_singlescale
set wr_vecnames
let state = 0
while state < 32
  let bits = state
  let b0 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let vt = b0 * vddc
  let vc = vddc - vt
  alter @va0[dc] = vt
  alter @va0b[dc] = vc
  let b1 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let vt = b1 * vddc
  let vc = vddc - vt
  alter @va1[dc] = vt
  alter @va1b[dc] = vc
  let b2 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let vt = b2 * vddc
  let vc = vddc - vt
  alter @va2[dc] = vt
  alter @va2b[dc] = vc
  let b3 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let vt = b3 * vddc
  let vc = vddc - vt
  alter @va3[dc] = vt
  alter @va3b[dc] = vc
  let b4 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  let vt = b4 * vddc
  let vc = vddc - vt
  alter @va4[dc] = vt
  alter @va4b[dc] = vc
  sp lin 21 1e9 3e9
  wrdata at_sp_$&state s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  let state = state + 1
end
echo states = 32
.endc
.end
