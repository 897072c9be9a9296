dl_drv: unit driver edges and off level under a 16-slice unit
* ---------------------------------------------------------------------------
* dl_drv.sp  unit driver edges and off level
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---- supplies, levels as the trim string and the line give them -------------
VDD    vdd    0  {vdd}
VTRIM  vtrim  0  1.28
VLINE  line   0  2.1

* ---- unit select at VDD, 100 ps edges through 1 kohm -------------------------
VU     us     0  pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
RU     us     u  1k

* ---- driver and its heaviest unit --------------------------------------------
XDRV   u  sd  vtrim  0  dl_drv
XV0    line line sd 0 dl_var4
XV1    line line sd 0 dl_var4
XV2    line line sd 0 dl_var4
XV3    line line sd 0 dl_var4

.control
tran 0.1n 250n
meas tran fall_time when v(sd)=0.128 fall=1
meas tran rise_time when v(sd)=1.152 rise=1
meas tran sd_off_v find v(sd) at=240n
let on_ns = (fall_time - 10.1e-9) * 1e9
let off_ns = (rise_time - 110.1e-9) * 1e9
let off_error_mv = (sd_off_v - 1.28) * 1000
echo "turn_on_ns = $&on_ns"
echo "turn_off_ns = $&off_ns"
echo "off_level_error_mv = $&off_error_mv"
.endc
.end
