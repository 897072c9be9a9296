..
   ---------------------------------------------------------------------------
   design_review.rst  review findings against the plan
   ---------------------------------------------------------------------------

=====================================
incdelay-aligner: design review
=====================================

1. Scope
========

The plan was reviewed before any circuit existed. Each finding was worked by
hand or by ABCD cascade on a concrete case, and the plan was changed where the
case failed. No limit of the specification was eased. Later cases, read
against the plan or found by running the first cut, are listed in section 3
with what was done about each.

2. Findings on the plan
=======================

The table below gives each finding, its severity, the fix taken into the
plan and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Chain S11 at codes 0 to 2, reference attenuation, 2 to 3 GHz reached
       -8.4 to -9.4 dB: the 132 ps line is a quarter wave near 2 GHz, and the
       series switch resistance of every attenuator cell added in phase. A
       10 pF DC block alone gave -9.7 dB at 1 GHz at codes 14 to 16.
     - high
     - S11 budgeted on the cascade. Series arms only in the 8 and 4 dB cells,
       the 2, 1 and 0.5 dB cells shunt-only. DC block of at least 30 pF a line.
     - chain_sp row s11 at every corner (every delay code, every
       attenuation state at codes 0 and 16) on the extracted attenuator core;
       atten_sp prints the core alone. The row misses at ss_hot (-9.33 dB)
       and stands in the pending list with the attempts of design notes 1.16
       and 1.31 (DR17).
   * - DR2
     - Bulk sg13_hv_nmos switches have Ron x C of about 1.3 ps, so the first
       cut's switches loaded each line with about 0.8 pF and the 3 GHz RMS
       step error reached 0.32 to 0.50 dB.
     - high
     - As DR1. Reference loss of the attenuator budgeted at 1.2 dB, at most
       0.5 pF a side.
     - atten_sp row atten_rms_step_error (extracted core, every corner) and
       at.toml's row on the core alone; chain_sp row s11; sw_dev prints
       Ron x W and C/W at each corner. With the matched 2 dB cell of DR17
       the attenuator carries 716 to 765 fF a side with its drawn wiring and
       loses 1.72 to 3.19 dB extracted (design notes 1.17, 1.18 and 1.30).
   * - DR3
     - The largest 2 GHz delay step in the cascade was 7.5 to 8.6 ps, because
       the mismatched front end and the line form an echo whose phase turns
       with the code.
     - high
     - Units graded from the chain's 2 GHz step profile, fill order chosen
       from it, interior nodes first.
     - chain_sp rows delay_step_max and delay_monotonic, now over all 32
       attenuation states (5.56 to 6.06 ps, missed at ss_hot, DR16 and
       design notes 1.33); main_walk row main_function_walk.
   * - DR4
     - A single-tone phase shift gave 56 to 60 ps at tt where group delay gave
       63 to 65 ps, and trim can only take range away.
     - high
     - Line scaled about 1.1 times. Main benches measure 2 GHz group delay
       from two tones (1.95 and 2.05 GHz).
     - chain_sp row delay_range; main row main_function.
   * - DR5
     - Eight taps over 1.0 to 2.0 V are 143 mV apart, so the range jumped
       between about 60 and 27 ps with nothing between, and the C-V foot moves
       by 0.12 V over process and temperature.
     - high
     - V_TRIM hung from a diode-connected replica of the varactor nmos in the
       string, taps about 20 mV apart.
     - chain_sp prints the range at every trim code and the untrimmed spread;
       trim_dc prints the taps against the replica. The taps were later
       regraded (DR15).
   * - DR6
     - With the dl_drv pmos n-well at VDD its threshold is about 1.37 V at
       ss_cold against about 1.2 V of drive, so an off unit stays at VSS.
     - high
     - The output pmos n-well sits on V_TRIM.
     - Row unit_off_level of dl_drv at every corner: one clock after turn-off
       an off 16-slice unit sits within 0.4 % of V_TRIM. The planted fault
       dl_drv_well_on_vdd puts the n-well back on VDD and fails that row at
       all four corners (-0.64 to 4.12 %, CI at bf1d71c). Main row
       main_function at every corner.
   * - DR7
     - Off units on the C-V foot are driven into inversion by a large swing,
       so at 12 dBm code 0 grows by 12 to 18 ps.
     - medium
     - Delay rows are small-signal, main benches drive -10 dBm, the datasheet
       states delay at codes 0 and 16 against input power.
     - make power-sweep: main at tt, extracted attenuator, one tone a run at
       1.95 and 2.05 GHz and two tones together, -10 to 15 dBm. With one
       tone, code 0 rises from 179.4 ps at -10 dBm to 196.1 ps at 12 dBm
       and code 16 holds within 0.3 ps, so the range falls to 51.4 ps; it
       is under 60 ps from 6 dBm up. The two-tone reading falls instead and
       is not the line's delay at large signal. The curve is in the
       datasheet, section 8 (design notes 1.28); the large-signal range
       stands in the pending list.
   * - DR8
     - The paired slow-cold and fast-hot corners cancel the switch resistance
       spread. At ss, 105 C, 3.0 V the chain loss reached 6.2 to 6.5 dB.
     - high
     - Corners tt, ss_hot, ss_cold, ff_cold. R1 and R2 centred over the whole
       Ron spread. Crossings run outside CI.
     - Every row at ss_hot, and the crossing runs of `make crossings`,
       whose table is in the design notes.
   * - DR9
     - A full update moves about 4 pC a line into the line common modes, so
       V_CMD and V_CMA stepped by 0.75 to 1.1 V through 20 kohm.
     - high
     - Common modes held by a few kohm from decoupled taps, driver slew
       control.
     - main prints the lowest attenuator node, the output common-mode
       excursion and the settling time of both strobes. At tt, ss_hot and
       ss_cold and ff_cold (schematic) the output common mode moves by 42 to
       62 mV and is back within 10 mV in 124 to 303 ns; the lowest
       attenuator node is 0.56 V at ss_cold.
   * - DR10
     - The V_TRIM dip after a 16 to 0 update lasts about 9 us, and a main run
       through it with the tones on would take hours.
     - medium
     - Main benches preset V_TRIM by .ic, load TCODE in the first clock and
       gate the RF until settled. The trim procedure waits 7 time constants.
     - main and main_walk; main prints the V_TRIM dip (33 to 65 mV after a
       16 to 0 update, schematic, four corners). 400 ns after that update the
       code 0 delay still reads 14 to 16 ps high at tt, ss_hot and ff_cold.
       trim_step times the window V_CMD - V_TRIM back within 1 mV after a
       full update's charge: at most 21.0 us over the four corners, bound by
       the row update_valid at 25 us, which the datasheet states.
   * - DR11
     - The ratioed level shifter sized at ss_cold fails to flip at sf, -40 C,
       VDDL 1.08 V, VDD 3.6 V.
     - medium
     - Sized at that crossing with 3 sigma of pull-down mismatch.
     - ls_flip at the crossings (signoff/crossings/crossings.toml), with
       the pull-down pair's threshold raised by 3 sigma (11.07 mV, from the
       kit's mismatch model at W 6 um, L 0.6 um). At sf, -40 C, VDDL 1.08 V,
       VDD 3.6 V it flips in 1.69 ns (1.65 ns nominal), and it stops flipping
       only at a 236 mV shift. At ss, -40 C, 3.6 V: 1.88 ns, and 214 mV.
   * - DR12
     - OUTP and OUTN sit at 2.3 V, so a DC-coupled load pulls the line out of
       its window.
     - medium
     - Both RF port pairs are AC-coupled outside. Every bench source and load
       has its coupling capacitors (50 pF).
     - Every RF bench deck.
   * - DR13
     - The CPU sum of the plan left out parts of the run, and a trim search
       over all 17 codes costs about 200 solves.
     - medium
     - Trim search on codes 0 and 16 only, then one 17-code check, in one
       ngspice session.
     - chain_sp; CI wall time reported with each run.

3. Later cases
==============

These cases were read against the plan and the specification, and each was
then checked against the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Id
     - Case
     - Outcome
     - Action
   * - DR14
     - A shipped part keeps one trim code over temperature and supply, yet
       each corner searched its own code. A slow part trimmed at 27 C could
       fall under 60 ps at 105 C while the ss_hot row passed on a code of its
       own.
     - held
     - chain_sp, main and main_walk search the trim code at the production
       condition (27 C, 3.3 V, VDDL 1.2 V) of the corner's process, in the
       same session, and hold it for every figure at the corner's own
       temperature and supply. chain_sp prints V_CMD - V_TRIM at both
       conditions, so a change of condition that did not take effect would
       show. chain_p1db works at code 16, where every unit is on and the
       trim code reaches no varactor, so it holds the reset code.
   * - DR15
     - The first trim string set an off unit's source and drain on the
       steepest part of its C-V foot, where one 20 mV tap moved the range by
       about a tenth and no tap gave the capacitance ratio that the line
       needs.
     - held
     - Window moved up so that tap 0 leaves the units fully off, taps graded
       from the range measured against tap voltage (30.5 to 5.3 mV), V_CMD
       lowered to 2.1 V so the replica's gate stays under VREF, replica at
       the slices' length and finger width. chain_sp prints the range at
       every trim code (74.9 to 61.1 ps at tt, at most 2.0 ps a tap,
       schematic). trim_dc prints each tap's slice capacitance against the
       on capacitance at each corner (ratio 2.41 to 2.86 at the reset tap,
       row trim_unit_ratio).

4. Findings on the built specification
======================================

Every row had a figure, and the chain's S11 missed at ss_hot and ff_cold.
The netlists were read against the process specification, and the blocks
were run one at a time (extracted attenuator, every other block on its
schematic). Five findings changed the design. DR18 and DR19 belong to the
next step of the work, which holds every device inside its rating, and
nothing has been done on them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - The line left its 40 to 60 ohm window: 77 and 74 slices on L1 and L2
       (about 30 ohm a side at code 16) and none on L0. The line alone
       reflected -8.3 to -9.0 dB at codes 15 and 16, and the chain's S22
       was -7.8 dB at tt.
     - high
     - L(1+k) raised to 2.6 nH, no units on L0 (which the attenuator's
       output and the DC block's bottom plate already hold near 41 ohm),
       units on L1 to OUT, each on one node or on both ends of its cell,
       graded by the ABCD design script over every state and corner
       (design notes 1.33).
     - chain_sp prints each node's capacitance and impedance at codes 0
       and 16; project rows line_window_low and line_window_high (40.8 to
       57.0 ohm over the four corners) and chain_s22 (met at tt, ss_cold
       and ff_cold, -8.94 dB at ss_hot and pending).
   * - DR17
     - Three shunt-only cells put 3.5 dB of conductance on the output node
       in state 7, and the 4 dB cell's 6.2 um shunt switch made state 8
       reflect at ss_hot. Through the chain the attenuation step error was
       0.68 to 0.79 dB and the delay step 8.4 ps away from reference.
     - high
     - 2 dB cell built as a matched pi cell with R2 across its series
       switch, at most 1.56 dB of shunt-only conductance on a node, 4 dB
       shunt switch at 10 um, every size re-fitted (design notes 1.30).
     - Delay rows over every state (chain_sp); project row
       chain_atten_rms_step_error at 2 GHz, code 16 (0.09 to 0.18 dB);
       atten_sp prints the shunt-only dB. S11 missed at ss_hot (-9.33 dB)
       until the input coil pair and the re-sized core of DR28.
   * - DR18
     - Gates over their rating at VDD 3.6 V, and the unit driver's nmos at
       L 0.5 um.
     - high
     - Open. The regulator vdrv_reg is in the macro and holds the drive
       rail at 3.04 V at most over VDD 3.0 to 3.6 V (vdrv_dc, vdrv_loop,
       vdrv_start, vdrv_step met at the four corners), the unit driver's
       nmos is L 0.6 um and the trim tree is at its rated lengths, and the
       level shifter no longer kicks its outputs 0.5 V below VSS (design
       notes 1.36, 1.37 and 1.39). The soa testbench finds no device beyond
       a rating at ff_cold and 50 unit level shifter and driver devices at
       ss_cold, in the unit walk from 16 to 0 (design notes 1.38).
     - Row devices_over_rating (soa) pending, with the fault
       core_rail_on_vdd waiting for it.
   * - DR19
     - The P1dB sweep runs to 20 dBm, outside the safe area.
     - high
     - Closed for the RF path. The absolute maximum input is 13 dBm, where
       no device of the RF path leaves its rating at any corner (soa_search,
       set by ss_hot), and the chain_p1db sweep ends there with its node
       extremes printed (design notes 1.38, datasheet section 3.1).
     - soa and chain_p1db at the four corners (signoff sim).
   * - DR20
     - The off level sat on the C-V knee, and the trim picked code 0, the
       end of its window, at ss_hot and ss_cold.
     - medium
     - The line of DR16 centres the window: code 3 at tt, 1 at ss, 4 at
       ff. The off level at the chosen tap was not moved lower: at tt it
       sits at 823.8 mV, 25 mV higher than before (design notes 1.34).
     - chain_sp prints the chosen code and the range at every trim code;
       the large-signal range stays pending and was not rerun.
   * - DR21
     - The MOS decoupling of V_TRIM is about 0.4 pF at 1 GHz, so the off
       units' S/D nodes rippled at twice the tone.
     - medium
     - 0.3 pF MIM on every unit's S/D node, a 50 x 50 um MIM on V_TRIM
       beside the units, unit driver pmos 16/0.5 (design notes 1.35).
     - dl_drv row unit_off_level; trim_step carries the larger update
       charge. The S/D ripple of a large-signal run was not measured.
   * - DR22
     - cap_cmim's first terminal is its top plate, so the DC block's bottom
       plate sat on the line side, against its comment.
     - low
     - Top plate kept on the attenuator side, the bottom-plate estimate
       moved to L0 and the comment corrected.
     - Read in the netlist. The line is not drawn, so no LVS covers it yet.

5. Findings on the rail and ratings work
========================================

The drive rail, the level shifter, the regraded line, the matched 2 dB cell
and the safe-area testbench were read as netlists and notes, CI was run on a
fresh clone (34 of 38 items met at 942af3d), and an input coil pair was
tried on a copy of the design. DR24 and DR28 belong to the chain's match and
are acted on here. DR23, DR25, DR26 and DR27 belong to the next step of the
work, which holds the control path inside its ratings in every transition,
and nothing has been done on them yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - At ss_cold, while the units walk from 16 to 0, every unit level
       shifter's OUTB dips 0.42 V below VSS and its pmos takes 3.41 V, since
       G1 lets go after a fixed delay while OUT, loaded by the unit driver's
       gates, is still falling.
     - high
     - Open: a small thick-oxide inverter between each unit level shifter
       and its driver, or a release that waits for OUT.
     - Row devices_over_rating (soa) pending.
   * - DR24
     - The soa testbench exempted every attenuator switch from the 0.6 um
       length rule, yet the pads' shunt switches hold 0.87 to 1.82 V while
       on at 13 dBm and the R2 arm switches 0.5 to 0.8 V.
     - high
     - Closed. The exemption is granted switch by switch: a switch keeps
       L 0.45 um only where its own on-state VDS at 13 dBm, over the main
       transient and every chain state the bench runs (the single-bit
       states among them), stays under 0.2 V. The pads' shunt and arm
       switches and the 2 and 1 dB shunt switches are at L 0.6 um, and the
       8 and 4 dB bypasses are 468 and 403 um (design notes 1.41, 1.42).
     - soa prints each switch's figure and whether it is exempt; row
       devices_over_rating (0 at ss_hot on the final core, signoff sim;
       every corner in the sign-off run of CI).
   * - DR25
     - An attenuation update at the absolute maximum input breaks before it
       makes: the bypass gates charge through 12 kohm in about 8 ns while
       the arms let go in about 1 ns, so a cell's series path opens for 5 to
       10 ns.
     - high
     - Open: each gate on fast and off slow, or ordered by the decoder.
     - Not yet covered; the soa strobes run with the tone off.
   * - DR26
     - dl_mismatch's 0.97 ps sigma comes from 3 of 30 samples, each with one
       unit that does not switch at one code, and the bench takes each
       state's operating point unchecked.
     - medium
     - Open: a check of every unit's S/D level in every state.
     - Stretch row delay_step_mismatch, 0.030 ps in the CI run at 3f05f13
       on the regraded line, still without the state check.
   * - DR27
     - With the rail up before VDDL and the decoder's reset, the level
       shifters are not forced, so a cell can come up with its series path
       open.
     - medium
     - Open: a preferred state by sizing, every series path closed.
     - Not yet covered.
   * - DR28
     - Chain S11 -9.33 dB and S22 -8.94 dB at ss_hot: about 35 ohm of bypass
       resistance a line and the core's input capacitance, and at code 16,
       state 16 an output of about 87 - 26j ohm a side, where the 8 dB pad's
       shunt switch was larger than its R1.
     - high
     - Closed. An input coil pair of L(1+k) 1.6 nH ahead of the attenuator,
       the pads' shunt switches a small part of their arm with R1 and R2
       re-centred, wider bypasses, and the line graded again on the final
       core (design notes 1.40, 1.42, 1.43). The chain's
       attenuation step error at code 16 rose to 0.319 dB at ff_cold and
       stands pending.
     - Rows s11, chain_s22 and the delay rows at every corner
       (sign-off run of CI: S11 -12.70, -12.02, -11.65 and -12.52 dB, S22
       -12.04, -11.04, -12.29 and -11.17 dB, largest step 5.12, 5.46, 5.39
       and 5.27 ps at tt, ss_hot, ss_cold and ff_cold); the crossings of
       section 2 of the design notes.
   * - DR29
     - Datasheet sections 5 to 10 and 13 held the earlier design's figures,
       and the update-to-valid and start-up rows, of the string and
       regulator alone, read as the macro's.
     - medium
     - Documents corrected; the macro's update-to-valid time pending.
     - Pending row update_valid_macro.
