vdrv_dc: drive rail and supply current against VDD from 3.0 to 3.6 V
* ---------------------------------------------------------------------------
* vdrv_dc.sp  drive rail regulator over the supply range
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supply, and the bench reference through 1 kohm --------------------------
VDD    vdd       0         dc {vdd}
VREF   vref_src  0         dc {vref}
RREF   vref_src  vref      1k

* ---- regulator, loaded by its own divider only -------------------------------
XREG   vdd  vref  vdrv  vdrv  0  vdrv_reg

.control
save all

* created before the first analysis, so they live in the const plot
let round = 0
let device_v_max = 0
let device_v_max_without_vref = 0
let rail_without_vref_v = 0

* ---- at the corner's supply --------------------------------------------------
op
let vdrv_v = v(vdrv)
let iq_ua = -i(vdd) * 1e6
echo "vdrv_v = $&vdrv_v"
echo "iq_ua = $&iq_ua"

* ---- sweep of VDD ------------------------------------------------------------
dc VDD 3.0 3.6 0.01
let rail = v(vdrv)
let supply = v(vdd)
let n = length(rail)
let vdrv_max_v = vecmax(rail)
let vdrv_3v0_v = rail[0]
let vdrv_3v6_v = rail[n - 1]
let dropout_mv = (supply[0] - rail[0]) * 1000
let pass_vds_max_v = vecmax(supply - rail)
echo "vdrv_max_v = $&vdrv_max_v"
echo "vdrv_3v0_v = $&vdrv_3v0_v"
echo "vdrv_3v6_v = $&vdrv_3v6_v"
echo "dropout_mv = $&dropout_mv"
echo "pass_vds_max_v = $&pass_vds_max_v"

* ---- the core testbenches' rail source against the regulator ----------------
* The source holds min(VDD, 17/14 VREF), as chain.py writes it.
let held = 17 / 14 * v(vref)
let fixture = (supply lt held) * supply + (supply ge held) * held
let fixture_error_mv = vecmax(abs(rail - fixture)) * 1000
echo "fixture_error_mv = $&fixture_error_mv"

* ---- worst terminal voltage of the regulator's devices -----------------------
* Gate-source, gate-drain and drain-source of every MOS over the sweep, from
* the nodes of the schematic, with VREF present and then with VREF absent,
* where the bleed in the regulator must keep the rail off 0 V.
while round < 2
  if round = 1
    alter VREF dc = 0
    dc VDD 3.0 3.6 0.01
  end
  let rail = v(vdrv)
  let supply = v(vdd)
  let nb = v(xreg.nb)
  let tail = v(xreg.tail)
  let a = v(xreg.a)
  let x = v(xreg.x)
  let k = v(xreg.k)
  let fb = v(xreg.fb)
  let ref = v(vref)
  let t1 = nb
  let t2 = tail
  let t3 = nb - tail
  let t4 = nb - k
  let t5 = x - k
  let t6 = nb - x
  let t7 = k
  let t8 = fb - tail
  let t9 = a - tail
  let t10 = fb - a
  let t11 = ref - tail
  let t12 = x - tail
  let t13 = ref - x
  let t14 = supply - a
  let t15 = supply - x
  let t16 = a - x
  let t17 = supply - rail
  let t18 = x - rail
  let t19 = rail
  let worst = 0
  foreach term t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
    let candidate = vecmax(abs($term))
    if candidate > worst
      let worst = candidate
    end
  end
  if round = 0
    let device_v_max = worst
  else
    let device_v_max_without_vref = worst
    let rail_without_vref_v = vecmin(rail)
  end
  let round = round + 1
end
echo "device_v_max = $&device_v_max"
echo "device_v_max_without_vref = $&device_v_max_without_vref"
echo "rail_without_vref_v = $&rail_without_vref_v"
.endc
.end
