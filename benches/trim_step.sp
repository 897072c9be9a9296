trim_step: recovery of the trim string outputs after full-update charge
* ---------------------------------------------------------------------------
* trim_step.sp  update charge on VTRIM, VCMD and VCMA
* ---------------------------------------------------------------------------

.include spice/trim_top.spice

* ---- fixtures -------------------------------------------------------------
vsupply  vdd_src  0        dc {vdd}
rsupply  vdd_src  vdd      1
vref     vref_src 0        dc {vref}
rref     vref_src vref     1k

* drive rail from VDD and VREF, which the string also loads
xreg     vdd      vref     vdrv     vdrv     0        vdrv_reg

* trim code 4 at rail levels
vt0      t0       0        dc 0
et0b     t0b      0        vdrv     0        1
vt1      t1       0        dc 0
et1b     t1b      0        vdrv     0        1
et2      t2       0        vdrv     0        1
vt2b     t2b      0        dc 0

xtop vref vcmd vcma vtrim t0 t0b t1 t1b t2 t2b vdrv 0 trim_top

* ---- update charge, 20 ns pulses ------------------------------------------
* 16 to 0 at 1 us: the units' S/D nodes rise to VTRIM, drawing 16 pC from it
* (10 pC into the slices, 6 pC into the units' 0.3 pF S/D decoupling MIMs)
* and pushing 4 pC a line into VCMD. 0 to 16 at 41 us: the lines fall and
* draw 4 pC a line from VCMD; the S/D MIMs then discharge to VSS, not VTRIM.
* The 1 pC on VCMA is an assumed attenuator gate charge.
itrim    vtrim    0        pulse(0 800u 1u 1n 1n 19n 1)
icmdoff  0        vcmd     pulse(0 400u 1u 1n 1n 19n 1)
icmdon   vcmd     0        pulse(0 400u 41u 1n 1n 19n 1)
icma     vcma     0        pulse(0 50u 1u 1n 1n 19n 1)

* off-unit window as a node to measure
bwindow  window   0        v = v(vcmd) - v(vtrim)

.option method=gear reltol=1e-4
.save v(vtrim) v(vcmd) v(vcma) v(window)
.tran 10n 81u 0 20n

.control
run

* ---- 16 to 0 update -------------------------------------------------------
meas tran vtrim_start find v(vtrim) at=0.99u
meas tran vtrim_low min v(vtrim) from=1u to=40u
let vtrim_dip_mv = (vtrim_start - vtrim_low) * 1000
let level = vtrim_start - (vtrim_start - vtrim_low) * exp(-1)
meas tran vtrim_tau_end when v(vtrim)=$&level rise=1 from=1.021u
let vtrim_tau_us = (vtrim_tau_end - 1.021u) * 1e6

meas tran vcmd_start find v(vcmd) at=0.99u
meas tran vcmd_high max v(vcmd) from=1u to=40u
let vcmd_bump_mv = (vcmd_high - vcmd_start) * 1000
let level = vcmd_high - (vcmd_high - vcmd_start) * (1 - exp(-1))
meas tran vcmd_tau_end when v(vcmd)=$&level fall=1 from=1.021u
let vcmd_tau_us = (vcmd_tau_end - 1.021u) * 1e6

meas tran vcma_start find v(vcma) at=0.99u
meas tran vcma_low min v(vcma) from=1u to=40u
let vcma_dip_mv = (vcma_start - vcma_low) * 1000
let level = vcma_start - (vcma_start - vcma_low) * exp(-1)
meas tran vcma_tau_end when v(vcma)=$&level rise=1 from=1.021u
let vcma_tau_us = (vcma_tau_end - 1.021u) * 1e6

meas tran window_start find v(window) at=0.99u
meas tran window_high max v(window) from=1u to=40u
let window_off_mv = (window_high - window_start) * 1000
let level = window_start + 1m
meas tran window_off_end when v(window)=$&level cross=last from=1.021u to=40u
let window_off_settle_us = (window_off_end - 1.021u) * 1e6

* ---- 0 to 16 update -------------------------------------------------------
meas tran vcmd_low min v(vcmd) from=41u to=81u
let vcmd_dip_mv = (vcmd_start - vcmd_low) * 1000
meas tran window_low min v(window) from=41u to=81u
let window_on_mv = (window_start - window_low) * 1000
let level = window_start - 1m
meas tran window_on_end when v(window)=$&level cross=last from=41.021u to=81u
let window_on_settle_us = (window_on_end - 41.021u) * 1e6

echo "vtrim_dip_mv = $&vtrim_dip_mv"
echo "vtrim_tau_us = $&vtrim_tau_us"
echo "vcmd_bump_mv = $&vcmd_bump_mv"
echo "vcmd_dip_mv = $&vcmd_dip_mv"
echo "vcmd_tau_us = $&vcmd_tau_us"
echo "vcma_dip_mv = $&vcma_dip_mv"
echo "vcma_tau_us = $&vcma_tau_us"
echo "window_off_mv = $&window_off_mv"
echo "window_off_settle_us = $&window_off_settle_us"
echo "window_on_mv = $&window_on_mv"
echo "window_on_settle_us = $&window_on_settle_us"

* update to valid: the later of the two windows back within 1 mV
let update_valid_us = window_off_settle_us
if window_on_settle_us > update_valid_us
  let update_valid_us = window_on_settle_us
end
echo "update_valid_us = $&update_valid_us"
.endc
.end
