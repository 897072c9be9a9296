dl_drv: unit driver edges and off level under a 16-slice unit
* ---------------------------------------------------------------------------
* dl_drv.sp  unit driver edges and off level
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supplies, levels as the trim string and the line give them -------------
.param vtrim_level = 1.28
.csparam vtrimc = {vtrim_level}
VDD    vdd    0  {vdd}
VTRIM  vtrim  0  {vtrim_level}
VLINE  line   0  2.1

* ---- drive rail, as the unit's level shifter sees it -------------------------
VREF   vref_src  0     {vref}
RREF   vref_src  vref  1k
XREG   vdd  vref  vdrv  vdrv  0  vdrv_reg

* ---- unit select at the rail, 100 ps edges through 1 kohm --------------------
VSEL   sel    0  pwl(0 0 10n 0 10.1n 1 110n 1 110.1n 0)
BU     us     0  v = v(sel) * v(vdrv)
RU     us     u  1k

* ---- driver and its heaviest unit --------------------------------------------
XDRV   u  sd  vtrim  0  dl_drv
XV0    line line sd 0 dl_var4
XV1    line line sd 0 dl_var4
XV2    line line sd 0 dl_var4
XV3    line line sd 0 dl_var4

.control
tran 0.1n 250n
let on_level = 0.1 * vtrimc
let off_level = 0.9 * vtrimc

* ---- levels one clock (20 ns, 50 MHz) after each edge and when settled -------
meas tran sd_on_clock_v find v(sd) at=30.1n
meas tran sd_on_v find v(sd) at=100n
meas tran sd_off_clock_v find v(sd) at=130.1n
meas tran sd_off_v find v(sd) at=240n
let on_clock_mv = sd_on_clock_v * 1000
let off_clock_pct = sd_off_clock_v / vtrimc * 100
let off_level_error_mv = abs(sd_off_v - vtrimc) * 1000
echo "on_clock_mv = $&on_clock_mv"
echo "off_clock_pct = $&off_clock_pct"
echo "off_level_error_mv = $&off_level_error_mv"

* ---- edges, timed only where the level is reached ----------------------------
* A driver that never reaches the level must leave the level figures to
* fail, not void the run.
if sd_on_v < on_level
  meas tran fall_time when v(sd)=$&on_level fall=1
  let on_ns = (fall_time - 10.1e-9) * 1e9
  echo "turn_on_ns = $&on_ns"
end
if sd_off_v > off_level
  meas tran rise_time when v(sd)=$&off_level rise=1
  let off_ns = (rise_time - 110.1e-9) * 1e9
  echo "turn_off_ns = $&off_ns"
end
.endc
.end
