* ---------------------------------------------------------------------------
* trim_top.spice  trim string with its tap select drivers
* ---------------------------------------------------------------------------

.subckt trim_top VREF VCMD VCMA VTRIM T0 T0B T1 T1B T2 T2B VDD VSS
xdrv0 T0 T0B S0 S0B VDD VSS tsel_drv
xdrv1 T1 T1B S1 S1B VDD VSS tsel_drv
xdrv2 T2 T2B S2 S2B VDD VSS tsel_drv
xtrim VREF VCMD VCMA VTRIM S0 S0B S1 S1B S2 S2B VDD VSS trim
.ends trim_top
