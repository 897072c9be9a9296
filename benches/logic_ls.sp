logic_ls: decoder in d_cosim driving the level shifters, sampled every clock
* ---------------------------------------------------------------------------
* logic_ls.sp  decoder outputs through the level shifters
* ---------------------------------------------------------------------------

* tb/run_logic_bench.sh expands the $ names, writes the stimulus and a copy
* of spice/ctrl.spice with its .vvp path, and runs the deck in the run folder.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ctrl.spice
.include stimulus.spice

.option method=gear reltol=1e-4

* ---- supplies -------------------------------------------------------------
VDD    vdd       0         dc {vdd}
VDDL   vddl      0         dc {vddl}

* ---- drive rail of the level shifters ---------------------------------------
VREF   vref_src  0         dc {vref}
RREF   vref_src  vref      1k
XREG   vdd  vref  vdrv  vdrv  0  vdrv_reg

* ---- clock, 50 MHz, first rising edge at 10 ns, through 50 ohm ------------
VCLK   clk_src   0         pulse(0 {vddl} 10n 100p 100p 9.9n 20n)
RCLK   clk_src   clk       50

* ---- decoder --------------------------------------------------------------
XCTRL  clk rst_n upd dc0 dc1 dc2 dc3 dc4 ac0 ac1 ac2 ac3 ac4 tc0 tc1 tc2
+      th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+      at0 at1 at2 at3 at4 ts0 ts1 ts2 code_err vddl 0 ctrl

* ---- level shifters, loaded as in the chain -------------------------------
XLSD0   th0   u0   u0b   vdrv vddl 0 ls
XLSD1   th1   u1   u1b   vdrv vddl 0 ls
XLSD2   th2   u2   u2b   vdrv vddl 0 ls
XLSD3   th3   u3   u3b   vdrv vddl 0 ls
XLSD4   th4   u4   u4b   vdrv vddl 0 ls
XLSD5   th5   u5   u5b   vdrv vddl 0 ls
XLSD6   th6   u6   u6b   vdrv vddl 0 ls
XLSD7   th7   u7   u7b   vdrv vddl 0 ls
XLSD8   th8   u8   u8b   vdrv vddl 0 ls
XLSD9   th9   u9   u9b   vdrv vddl 0 ls
XLSD10  th10  u10  u10b  vdrv vddl 0 ls
XLSD11  th11  u11  u11b  vdrv vddl 0 ls
XLSD12  th12  u12  u12b  vdrv vddl 0 ls
XLSD13  th13  u13  u13b  vdrv vddl 0 ls
XLSD14  th14  u14  u14b  vdrv vddl 0 ls
XLSD15  th15  u15  u15b  vdrv vddl 0 ls
XLSA0   at0   a0   a0b   vdrv vddl 0 ls
XLSA1   at1   a1   a1b   vdrv vddl 0 ls
XLSA2   at2   a2   a2b   vdrv vddl 0 ls
XLSA3   at3   a3   a3b   vdrv vddl 0 ls
XLSA4   at4   a4   a4b   vdrv vddl 0 ls
XLST0   ts0   t0   t0b   vdrv vddl 0 ls
XLST1   ts1   t1   t1b   vdrv vddl 0 ls
XLST2   ts2   t2   t2b   vdrv vddl 0 ls

CU0     u0    0  20f
CU0B    u0b   0  20f
CU1     u1    0  20f
CU1B    u1b   0  20f
CU2     u2    0  20f
CU2B    u2b   0  20f
CU3     u3    0  20f
CU3B    u3b   0  20f
CU4     u4    0  20f
CU4B    u4b   0  20f
CU5     u5    0  20f
CU5B    u5b   0  20f
CU6     u6    0  20f
CU6B    u6b   0  20f
CU7     u7    0  20f
CU7B    u7b   0  20f
CU8     u8    0  20f
CU8B    u8b   0  20f
CU9     u9    0  20f
CU9B    u9b   0  20f
CU10    u10   0  20f
CU10B   u10b  0  20f
CU11    u11   0  20f
CU11B   u11b  0  20f
CU12    u12   0  20f
CU12B   u12b  0  20f
CU13    u13   0  20f
CU13B   u13b  0  20f
CU14    u14   0  20f
CU14B   u14b  0  20f
CU15    u15   0  20f
CU15B   u15b  0  20f
CA0     a0    0  20f
CA0B    a0b   0  20f
CA1     a1    0  20f
CA1B    a1b   0  20f
CA2     a2    0  20f
CA2B    a2b   0  20f
CA3     a3    0  20f
CA3B    a3b   0  20f
CA4     a4    0  20f
CA4B    a4b   0  20f
CT0     t0    0  20f
CT0B    t0b   0  20f
CT1     t1    0  20f
CT1B    t1b   0  20f
CT2     t2    0  20f
CT2B    t2b   0  20f

* ---- samples --------------------------------------------------------------
* One sample of every output 14 ns after each rising edge, 1 ns before the
* inputs change. The stimulus file sets cycles and tstop. The rail is read
* at the first sample, and the outputs are judged against it.
.control
set num_threads=1
save v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(u12) v(u13) v(u14) v(u15) v(a0) v(a1) v(a2) v(a3) v(a4) v(t0) v(t1) v(t2)
save v(code_err) v(vdrv)
tran 100p $&tstop
meas tran rail_level find v(vdrv) at=24n

let cycle = 0
while cycle < cycles
  let when = 24n + cycle * 20n
  foreach node u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 a0 a1 a2 a3 a4 t0 t1 t2 code_err
    meas tran level find v($node) at=$&when
    echo sample $&cycle $node $&level
  end
  let cycle = cycle + 1
end
.endc

.end
