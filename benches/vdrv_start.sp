vdrv_start: drive rail start-up from each supply edge
* ---------------------------------------------------------------------------
* vdrv_start.sp  rail settling and peak after VDD and VREF edges
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- VDD edge with VREF present ------------------------------------------------
VDDA   supply_vdd    0             pwl(0 0 1u 0 2u {vdd})
VREFA  ref_src_vdd   0             dc {vref}
RREFA  ref_src_vdd   ref_vdd       1k
XREGA  supply_vdd  ref_vdd  rail_vdd  rail_vdd  0  vdrv_reg

* ---- VREF edge with VDD present ------------------------------------------------
VDDB   supply_vref   0             dc {vdd}
VREFB  ref_src_vref  0             pwl(0 0 1u 0 2u {vref})
RREFB  ref_src_vref  ref_vref      1k
XREGB  supply_vref  ref_vref  rail_vref  rail_vref  0  vdrv_reg

* ---- both edges together -------------------------------------------------------
VDDC   supply_both   0             pwl(0 0 1u 0 2u {vdd})
VREFC  ref_src_both  0             pwl(0 0 1u 0 2u {vref})
RREFC  ref_src_both  ref_both      1k
XREGC  supply_both  ref_both  rail_both  rail_both  0  vdrv_reg

.save v(supply_vdd) v(rail_vdd) v(supply_vref) v(rail_vref) v(supply_both) v(rail_both)
.tran 10n 60u

.control
run

* ---- settling within 1 % of the final rail, from the start of the edge --------
* The final rail is read at the end of the run. Settled means the last time
* the rail enters the 1 % band, and the peak is taken over the whole run.
let settle_max_us = 0
let peak_v = 0
let pass_vds_max_v = 0
foreach edge vdd vref both
  meas tran final find v(rail_$edge) at=59.9u
  meas tran peak max v(rail_$edge) from=0 to=60u
  let band_error = abs(v(rail_$edge) - final) - 0.01 * final
  meas tran settled when band_error=0 cross=last
  let settle_us = (settled - 1u) * 1e6
  let vds = v(supply_$edge) - v(rail_$edge)
  let vds_max = vecmax(vds)
  echo "settle_us_after_$edge = $&settle_us"
  echo "peak_v_after_$edge = $&peak"
  if settle_us > settle_max_us
    let settle_max_us = settle_us
  end
  if peak > peak_v
    let peak_v = peak
  end
  if vds_max > pass_vds_max_v
    let pass_vds_max_v = vds_max
  end
end
echo "settle_max_us = $&settle_max_us"
echo "peak_v = $&peak_v"
echo "pass_vds_max_v = $&pass_vds_max_v"
.endc
.end
