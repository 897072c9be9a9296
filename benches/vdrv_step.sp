vdrv_step: drive rail dip and recovery after a full update
* ---------------------------------------------------------------------------
* vdrv_step.sp  full-update gate charge drawn from the rail
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supply and reference -----------------------------------------------------
VDD    vdd       0         dc {vdd}
VREF   vref_src  0         dc {vref}
RREF   vref_src  vref      1k

* ---- regulator ------------------------------------------------------------------
XREG   vdd  vref  vdrv  vdrv  0  vdrv_reg

* ---- full update at 5 us, 12 pC in 10 ns ----------------------------------------
* Thermometer 0 to 16 draws 3.0 pC from the drivers' supply, attenuation
* state 31 to 0 draws 6.8 pC and a trim change up to 1.5 pC (schematic core
* at tt), so 12 pC leaves room for the drawn wiring.
ILOAD  vdrv      0         pulse(0 1.2m 5u 1n 1n 9n 1)

.save v(vdrv)
.tran 2n 20u

.control
run
meas tran rail_before find v(vdrv) at=4.99u
meas tran rail_low min v(vdrv) from=5u to=10u
let dip_mv = (rail_before - rail_low) * 1000
let band_error = rail_before - v(vdrv) - 1m
meas tran recovered when band_error=0 cross=last
let recover_us = (recovered - 5u) * 1e6
echo "dip_mv = $&dip_mv"
echo "recover_us = $&recover_us"
.endc
.end
