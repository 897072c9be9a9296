at_core_sp drawn attenuator core S-parameters, all 32 states
* ---------------------------------------------------------------------------
* at_core_sp.sp  drawn core S-parameters over the 32 states
* ---------------------------------------------------------------------------

.csparam vddlc = {vddl}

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
VDDL vddl 0 {vddl}
* drive rail as the regulator holds it, min(VDD, 17/14 VREF)
BVDRV vdrv 0 v = min(v(vdd), 17 / 14 * {vref})
VCM  vcms 0 1.0
RCM  vcms vcma 500
CCM  vcma 0 20p

* ---- control bits at VDDL, set by the loop -----------------------------------
VA0  a0  0 0
VA1  a1  0 0
VA2  a2  0 0
VA3  a3  0 0
VA4  a4  0 0

XDUT inp inn outp outn a0 a1 a2 a3 a4 vcma vdrv vddl 0 at_core

.control
set wr_singlescale
set wr_vecnames
let state = 0
while state < 32
  let bits = state
  let b0 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter @va0[dc] = b0 * vddlc
  let b1 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter @va1[dc] = b1 * vddlc
  let b2 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter @va2[dc] = b2 * vddlc
  let b3 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter @va3[dc] = b3 * vddlc
  let b4 = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  alter @va4[dc] = b4 * vddlc
  sp lin 21 1e9 3e9
  wrdata at_sp_$&state s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  let state = state + 1
end
echo states = 32
.endc
.end
