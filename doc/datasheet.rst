==========================================
incdelay-aligner: delay and amplitude trim
==========================================

1. Description
==============

incdelay-aligner is a hard macro on IHP SG13G2 that sets the delay and the
amplitude of one branch of an integrated Doherty transmitter, from 1 to
3 GHz. It is placed ahead of the PA driver of the main or the peaking branch,
so that both branches reach the combiner equal in delay and amplitude. A
five-cell step attenuator (0.5 dB steps, 32 states) drives, through a 30 pF
DC block a line, a four-cell lumped delay line whose 16 varactor units give
17 delay codes over at least 60 ps at 2 GHz. Both ports are differential at
100 ohm.

The capacitance ratio of a MOS varactor moves with process and temperature.
A 3-bit rppd resistor string, hung from a replica of the varactor slice, sets
the level on which an off unit's source and drain sit (V_TRIM), and so sets
the off capacitance and the delay range. The production trim procedure picks
the trim code once per part, at 27 C and 3.3 V.

A SystemVerilog decoder on sg13g2_stdcell registers the codes on an update
strobe at 50 MHz and drives 24 level shifters (VDDL to the drive rail),
which drive the attenuator's gate drivers, the units' drivers and the trim
tap switches. A low-dropout regulator makes the drive rail VDRV from VDD:
17/14 of VREF (3.04 V at most), or VDD less about 2 mV where VDD is lower,
so no gate takes more than its 3.3 V rating at VDD up to 3.6 V.

.. code-block:: text

    VREF ─► [trim: rppd string, replica nmos, tap tree] ── V_CMA ≈ 1.0 V ──────┐  ┌── V_CMD ≈ 2.1 V, V_TRIM
    INP/INN ─► [cin: coil pair] ─► [at: 8, 4, 2 dB pi; 1, 0.5 dB shunt] ─► DC block 30 pF ─► [dl: 4 pi cells, coil pair
    100 ohm     1.6 nH                   ▲ at_drv x 5                          + 16 graded varactor units] ─► OUTP/OUTN
                                         │                                     ▲ dl_drv x 16
             [ls x 24: VDDL to VDRV]  ◄──  [ctrl: decoder]  ◄── CLK UPD RST_N DCODE ACODE TCODE
                   ▲
    VDD, VREF ─► [vdrv_reg: drive rail VDRV, 3.04 V at most]

The line's coil pairs (1.75 nH a coil, k = 0.6, so L(1+k) = 2.8 nH a side,
Q of 10 at 2 GHz) and the input coil pair cin (1.0 nH a coil, L(1+k) =
1.6 nH a side, 2.011 ohm a coil for Q of 10 at 2 GHz, 24.6 fF of winding
capacitance a side) lie outside the drawn core and are described by the
macro's own coil model. cin turns the attenuator's input capacitance into
the far half node of an LC section, so the input stays matched where the
bypasses are widest. The attenuator
core, with its drivers and level shifters, is drawn. Every other block is
simulated from its schematic.

2. Pins
=======

The macro has the pins below. Both RF port pairs carry their own common mode,
V_CMA at INP and INN and V_CMD at OUTP and OUTN, each line through a 5 kohm
bias resistor of the macro, and must be AC-coupled outside. Every figure, and
the trim procedure, hold with each RF pin coupled through 50 pF to a 50 ohm
port. With a larger coupling (10 nF a pin) the least delay range over the
attenuation states was seen under 60 ps at 105 C, and start-up and update
settling lengthen, because the pins' common modes charge the coupling through
the macro's bias resistors.

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - in
     - V_CMA (about 1.0 V)
     - RF input, 100 ohm differential
   * - OUTP, OUTN
     - out
     - V_CMD (about 2.1 V)
     - RF output into the PA driver, 100 ohm differential
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - drive rail regulator, whose rail VDRV feeds the drivers and level shifters
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - decoder and level shifter inputs
   * - VREF
     - in
     - 2.5 V through 1 kohm
     - reference of the trim string and the drive rail (string current only)
   * - VSS
     - ground
     -
     - one ground, substrate tied
   * - CLK
     - in
     - VDDL
     - update clock, 50 MHz
   * - RST_N
     - in
     - VDDL, asynchronous, low active
     - delay code 0, attenuation state 31 (15.5 dB), trim code 4
   * - UPD
     - in
     - VDDL, synchronous
     - a rising CLK edge with UPD high loads DCODE, ACODE and TCODE
   * - DCODE[4:0]
     - in
     - VDDL
     - delay code 0 to 16; codes 17 to 31 load as 16 and raise CODE_ERR
   * - ACODE[4:0]
     - in
     - VDDL
     - attenuation state; bit k switches in the cell of 2^k x 0.5 dB
   * - TCODE[2:0]
     - in
     - VDDL
     - trim code from the trim procedure
   * - CODE_ERR
     - out
     - VDDL
     - high while the last loaded DCODE was out of range

3. Operating conditions
=======================

The figures of section 4 hold over the conditions below. The sign-off
corners combine them as given in the table of section 4.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - VREF
     -
     - 2.5
     -
     - V
   * - Junction temperature
     - -40
     - 27
     - 105
     - C
   * - Frequency
     - 1
     -
     - 3
     - GHz
   * - CLK
     -
     - 50
     - 50
     - MHz

The drivers' gates take the drive rail, which the regulator holds at 3.04 V
at most over VDD 3.0 to 3.6 V (design notes 1.36 and 1.37), under the
3.3 V that the process specification (sections 2.4 and 2.5) rates for
thick-oxide gates.

3.1 Absolute maximum ratings
----------------------------

The table gives the limits beyond which the macro may be damaged. They are
the conditions under which the safe-area testbench (soa) was run, not a
margin beyond them. The input power is the highest on a 0.5 dB grid at
which no device of the RF path leaves its rating at any corner (soa_search
at the four corners, schematic with the extracted attenuator core), set by
ss_hot, where the attenuator's input swings to -0.26 V at 13 dBm.

.. list-table:: Absolute maximum ratings
   :header-rows: 1

   * - Parameter
     - Max
     - Unit
   * - RF input power, 2 GHz, 100 ohm differential, any code and state
     - 13
     - dBm
   * - VDD
     - 3.6
     - V
   * - VDDL
     - 1.32
     - V
   * - VREF
     - 2.5
     - V
   * - Junction temperature
     - -40 to 105
     - C

Note that at ss_cold the unit level shifters leave their rating while the
units walk from code 16 to 0 (50 devices, soa in the CI run of section 4;
design notes 1.38), so the VDD figure does not yet stand on a passing
safe-area run at every corner. At tt, ss_hot and ff_cold no device leaves
its rating.

4. Electrical characteristics
=============================

The table gives every row of the specification at each sign-off corner, from
the sign-off run of CI (`signoff run signoff/aligner.toml`) at commit
3f05f13. The delay and match rows are small-signal. The delay rows are the
worst over all 32 attenuation states, and the match rows cover the states
that the specification lists, with the trim code that the procedure of
section 10 picks for the corner's process and holds at the corner's
temperature and supply. The view column says what was simulated. "Extracted"
rows run the attenuator core from its Magic extraction (capacitance only) and
every other block from its schematic. "Schematic" rows touch no drawn block.
Figures in bold miss their limit. Every figure, and the trim procedure, hold
with each RF pin coupled through 50 pF to a 50 ohm port. With a larger
coupling (10 nF a pin) the least delay range over the attenuation states was
seen under 60 ps at 105 C, and start-up and update settling lengthen, because
the pins' common modes charge the coupling through the macro's bias
resistors.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDL
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 3.0 V
     - 1.08 V
     - 105 C
     - worst case
   * - ss_cold
     - slow
     - 3.0 V
     - 1.08 V
     - -40 C
     - worst case
   * - ff_cold
     - fast
     - 3.6 V
     - 1.32 V
     - -40 C
     - best case

.. list-table:: Electrical characteristics
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Bench
     - View
   * - delay range, 2 GHz, code 16 minus code 0, least over the states
     - at least 60 ps
     - 63.31
     - 61.17
     - 67.45
     - 67.57
     - chain_sp
     - extracted
   * - largest adjacent delay step, 2 GHz, over the states
     - at most 6 ps
     - 5.12
     - 5.46
     - 5.39
     - 5.27
     - chain_sp
     - extracted
   * - delay steps not rising, over the states
     - 0
     - 0
     - 0
     - 0
     - 0
     - chain_sp
     - extracted
   * - S11, 1 to 3 GHz, listed states
     - at most -10 dB
     - -12.70
     - -12.02
     - -11.65
     - -12.52
     - chain_sp
     - extracted
   * - chain insertion loss, 2 GHz, code 16
     - at most 6 dB
     - 4.11
     - 4.61
     - 3.91
     - 3.77
     - chain_sp
     - extracted
   * - chain input P1dB, 2 GHz, code 16
     - at least 12 dBm
     - 13 (top)
     - 13 (top)
     - 13 (top)
     - 13 (top)
     - chain_p1db
     - extracted
   * - attenuator RMS step error, 32 states, 1 to 3 GHz
     - at most 0.25 dB
     - 0.112
     - 0.153
     - 0.173
     - 0.183
     - atten_sp
     - extracted
   * - static power
     - at most 200 uW
     - 53.3
     -
     -
     -
     - chain_power
     - extracted
   * - main function: delay shift for one 0 to 16 update
     - at least 60 ps
     - 66.66
     - 67.57
     - 68.63
     - 67.86
     - main
     - extracted
   * - main function walk: largest step of 16 updates
     - at most 6 ps
     - 5.62
     -
     -
     -
     - main_walk
     - extracted
   * - model against transistors, 2 GHz group delay
     - at most 1.5 ps
     - 0.436
     - 0.412
     - 0.350
     - 0.450
     - model
     - model and extracted
   * - attenuator phase variation, 2 GHz (stretch)
     - at most 4 deg
     - **4.13**
     - **5.49**
     - **5.85**
     - 3.20
     - atten_sp
     - extracted
   * - delay step mismatch sigma, before trim (stretch)
     - at most 0.8 ps
     - 0.030
     -
     -
     -
     - dl_mismatch
     - extracted
   * - chain S22, 1 to 3 GHz, listed states
     - at most -10 dB
     - -12.04
     - -11.04
     - -12.29
     - -11.17
     - chain_sp
     - extracted
   * - chain attenuation RMS step error, 2 GHz, code 16
     - at most 0.25 dB
     - 0.197
     - 0.224
     - 0.131
     - **0.319**
     - chain_sp
     - extracted
   * - least line node impedance, codes 0 and 16
     - at least 40 ohm
     - 42.0
     - 41.8
     - 41.7
     - 42.1
     - chain_sp
     - extracted
   * - largest line node impedance, codes 0 and 16
     - at most 60 ohm
     - 53.8
     - 52.9
     - 54.2
     - 55.2
     - chain_sp
     - extracted
   * - unit off level one clock after turn-off
     - at least 99.6 %
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - dl_drv
     - schematic
   * - slice capacitance ratio at the reset tap
     - at least 2.25
     - 2.63
     - 2.41
     - 2.77
     - 2.86
     - trim_dc
     - schematic
   * - update-to-valid time, trim string alone with modelled update charge
     - at most 25 us
     - 19.4
     - 20.9
     - 20.9
     - 17.9
     - trim_step
     - schematic
   * - drive rail, highest over VDD 3.0 to 3.6 V, regulator alone
     - at most 3.3 V
     - 3.042
     - 3.043
     - 3.040
     - 3.041
     - vdrv_dc
     - schematic
   * - drive rail below VDD at VDD 3.0 V, regulator alone
     - at most 10 mV
     - 1.73
     - 2.16
     - 1.23
     - 1.49
     - vdrv_dc
     - schematic
   * - drive rail loop phase margin, regulator alone
     - at least 60 deg
     - 76.2
     - 77.2
     - 75.2
     - 76.3
     - vdrv_loop
     - schematic
   * - drive rail start-up to 1 %, regulator alone
     - at most 10 us
     - 4.25
     - 4.85
     - 6.35
     - 3.50
     - vdrv_start
     - schematic
   * - drive rail against the core testbenches' source, regulator alone
     - at most 20 mV
     - 5.96
     - 7.07
     - 4.27
     - 5.57
     - vdrv_dc
     - schematic

The last twelve rows are the macro's own. The update-to-valid row and the
five drive rail rows come from signoff sim at commit 6ed84fd, on the netlists
of the CI run. The update-to-valid row is the trim string alone, which the
whole macro misses (section 9), and the drive rail rows the regulator alone
(section 9.1). The chain_p1db sweep ends at the absolute maximum input of
section 3.1, 13 dBm, and finds no 1 dB of compression there at any corner, so
the top of the sweep is given (marked top); nothing above it is claimed.
Static power, the walk and the mismatch run are stated at tt only. The
mismatch sigma comes from 30 fixed-seed samples.

5. Delay against code
=====================

The 2 GHz group delay rises over the 17 delay codes. The table gives it at
each corner at reference attenuation, with the trim code that the procedure
of section 10 picks (chain_sp, signoff sim at commit 6ed84fd on the netlists
of the CI run of section 4, whose rows it repeats to the last digit;
extracted attenuator).

.. list-table:: Group delay at 2 GHz against delay code in ps (chain_sp, extracted)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0
     - 260.67
     - 266.15
     - 260.04
     - 254.22
   * - 1
     - 265.65
     - 271.23
     - 265.25
     - 259.24
   * - 2
     - 270.49
     - 276.25
     - 270.41
     - 264.10
   * - 3
     - 275.50
     - 281.36
     - 275.76
     - 269.19
   * - 4
     - 280.43
     - 286.42
     - 281.01
     - 274.17
   * - 5
     - 285.54
     - 291.76
     - 286.37
     - 279.23
   * - 6
     - 290.34
     - 296.66
     - 291.45
     - 284.07
   * - 7
     - 293.67
     - 299.82
     - 295.06
     - 287.67
   * - 8
     - 297.26
     - 303.01
     - 298.85
     - 291.70
   * - 9
     - 300.79
     - 306.13
     - 302.59
     - 295.68
   * - 10
     - 304.29
     - 309.58
     - 306.40
     - 299.32
   * - 11
     - 307.65
     - 312.58
     - 309.98
     - 303.10
   * - 12
     - 311.23
     - 315.96
     - 313.83
     - 306.95
   * - 13
     - 314.43
     - 318.81
     - 317.25
     - 310.55
   * - 14
     - 319.06
     - 322.85
     - 321.86
     - 315.80
   * - 15
     - 323.19
     - 327.00
     - 326.36
     - 320.02
   * - 16
     - 327.96
     - 331.34
     - 331.16
     - 325.29
   * - trim code
     - 6
     - 4
     - 4
     - 7

The delay also moves with the attenuation state, because the attenuator's
output match changes with its state and echoes with the line. chain_sp
measures every code in every state on transistors after the trim search,
and the delay rows of section 4 are the worst over the 32 states. The
table gives the least range and the largest step over the states with the
state where each falls, a step named by its upper code (same runs).

.. list-table:: Delay rows over the 32 attenuation states (chain_sp, extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - least range
     - 63.31 ps, state 15
     - 61.17 ps, state 15
     - 67.45 ps, state 31
     - 67.57 ps, state 31
   * - largest step
     - 5.12 ps, code 5, state 0
     - 5.46 ps, code 3, state 16
     - 5.39 ps, code 3, state 16
     - 5.27 ps, code 16, state 0
   * - range at reference attenuation
     - 67.29 ps
     - 65.18 ps
     - 71.12 ps
     - 71.07 ps
   * - largest step at reference attenuation
     - 5.12 ps
     - 5.34 ps
     - 5.35 ps
     - 5.27 ps

.. image:: model_delay.png
   :alt: Group delay at 2 GHz against delay code, model

6. Attenuation against state
============================

The attenuator alone steps by 0.5 dB a state. Its RMS step error over the 32
states, at the worst frequency from 1 to 3 GHz, is given in section 4, from
the extracted core with its own ports. Through the whole chain the line's
echo adds to it. The table gives the chain's RMS step error over the 32
states and its phase variation across them (chain_sp, the runs of section
5). The row at 2 GHz and code 16 is the macro's own, at the specification's
limit for the attenuator alone (0.25 dB). The worst frequency is 3 GHz at
every corner and both codes.

.. list-table:: Attenuation through the chain (chain_sp, extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RMS step error, 2 GHz, code 16
     - 0.197 dB
     - 0.224 dB
     - 0.131 dB
     - **0.319 dB**
   * - RMS step error, worst of 1 to 3 GHz, code 16
     - 0.476 dB
     - 0.441 dB
     - 0.436 dB
     - 0.627 dB
   * - RMS step error, 2 GHz, code 0
     - 0.276 dB
     - 0.257 dB
     - 0.205 dB
     - 0.444 dB
   * - RMS step error, worst of 1 to 3 GHz, code 0
     - 0.664 dB
     - 0.587 dB
     - 0.623 dB
     - 0.835 dB
   * - phase variation across the states, 2 GHz, code 16
     - 4.50 deg
     - 5.06 deg
     - 6.39 deg
     - 4.02 deg

Only the first row has a limit. The others are given against the 0.25 dB and
4 deg that the specification sets for the attenuator alone, and the RMS rows
at the worst frequency stand in the pending list as the chain's attenuation
accuracy. Over all 17 codes the model gives the 2 GHz RMS step error at the
worst code as 0.48, 0.38, 0.40 and 0.73 dB at tt, ss_hot, ss_cold and ff_cold
(make model-records, section 13), above the figures at codes 0 and 16.

.. image:: model_attenuation.png
   :alt: Attenuation at 2 GHz against state, model

7. Input match
==============

The specification's S11 row covers every delay code at reference
attenuation and every attenuation state at codes 0 and 16, from 1 to 3 GHz,
and the macro's own S22 row the same states. Both are met at every corner.
The table gives both with the state where each falls (chain_sp, the runs of
section 5).

.. list-table:: Match over the listed states (chain_sp, extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S11
     - -12.70 dB, code 6, state 0
     - -12.02 dB, code 0, state 0
     - -11.65 dB, code 6, state 0
     - -12.52 dB, code 6, state 0
   * - S22
     - -12.04 dB, code 16, state 0
     - -11.04 dB, code 16, state 16
     - -12.29 dB, code 16, state 0
     - -11.17 dB, code 0, state 31

The line's nodes stay inside the 40 to 60 ohm window at codes 0 and 16
(41.7 to 55.2 ohm over the four corners, rows line_window_low and
line_window_high).

.. image:: model_s11.png
   :alt: S11 against frequency at codes 0 and 16, model

8. Delay against input power
============================

Off varactor units sit on the foot of their C-V curve, so a large swing
drives them toward inversion and code 0 slows down, while code 16, whose
units are all on, holds. The delay rows are small-signal, and the table gives
the 2 GHz group delay at codes 0 and 16 against the power of the input tone,
at tt with trim code 6 (main bench with the decoder acting, extracted
attenuator, make power-sweep at commit 6ed84fd,
doc/records/delay_vs_power.csv). The single-tone figure is the group delay
from the phases of two runs, one tone at 1.95 GHz and one at 2.05 GHz. The
two-tone figure has both tones in one run.

.. list-table:: Group delay at 2 GHz against input power in ps (main, tt, extracted)
   :header-rows: 1

   * - Power a tone
     - Code 0, one tone
     - Code 16, one tone
     - Range, one tone
     - Code 0, two tones
     - Code 16, two tones
   * - -10 dBm
     - 262.1
     - 328.4
     - 66.3
     - 262.2
     - 328.9
   * - 0 dBm
     - 267.7
     - 328.4
     - 60.6
     - 269.0
     - 328.9
   * - 6 dBm
     - 273.3
     - 328.3
     - **55.0**
     - 273.3
     - 329.0
   * - 9 dBm
     - 275.8
     - 328.5
     - **52.7**
     - 275.0
     - 329.2
   * - 12 dBm
     - 278.3
     - 328.5
     - **50.3**
     - 276.4
     - 329.3
   * - 15 dBm
     - 280.6
     - 328.6
     - **48.0**
     - 279.4
     - 330.0

The range is 66.3 ps at -10 dBm, 1.0 ps under the small-signal 67.29 ps of
section 5, and 60.6 ps at 0 dBm. From 6 dBm it falls under 60 ps, so the
delay range of the specification holds for inputs up to about 0 dBm. With one
tone, code 16 holds within 0.3 ps from -10 to 15 dBm. The gain at code 0
falls by 0.22 dB from -10 to 12 dBm. The two-tone figures follow the
single-tone ones within 2 ps.

.. image:: delay_vs_power.png
   :alt: Group delay at codes 0 and 16 against input power, transistors

9. Update timing
================

A rising CLK edge with UPD high loads the codes. The attenuation state and
the trim code reach the level shifters one clock later. The delay
thermometer walks one unit a clock toward the loaded code, so a full update
from code 0 to 16 takes 16 clocks (320 ns at 50 MHz), and it spreads the
charge that the units draw from the line common mode and V_TRIM over that
time.

The main bench strobes a full update from code 0 to 16 and back, with the
decoder acting through level shifters at each corner (main, signoff sim at
commit 6ed84fd on the netlists of the CI run, whose main function row it
repeats; extracted attenuator). The table gives the output common-mode
excursion, the time for it to settle within 10 mV, and the dip of V_TRIM. The
update-to-valid time is the time after a full update until the off-unit bias
V_CMD - V_TRIM is back within 1 mV of its final value. Its row is measured on
the trim string alone, with the update charge modelled as current pulses
(trim_step: 16 pC on V_TRIM and 4 pC a line on V_CMD), and takes the later of
the two updates.

.. list-table:: Update timing after full strobes
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - output common-mode excursion
     - 34.0 mV
     - 31.9 mV
     - 32.3 mV
     - 36.5 mV
   * - settling after 0 to 16
     - 125.6 ns
     - 128.5 ns
     - 125.2 ns
     - 124.1 ns
   * - settling after 16 to 0
     - 64.0 ns
     - 83.0 ns
     - 66.0 ns
     - 62.3 ns
   * - V_TRIM dip after 16 to 0
     - 78.2 mV
     - 83.0 mV
     - 76.8 mV
     - 75.4 mV
   * - lowest attenuator node
     - 0.86 V
     - 0.85 V
     - 0.81 V
     - 0.87 V
   * - update-to-valid time, trim string alone (at most 25 us)
     - 19.4 us
     - 20.9 us
     - 20.9 us
     - 17.9 us

The update-to-valid figures are trim_step's (signoff sim at commit 6ed84fd,
schematic). On the string alone the off level is back within 1 mV 2.5 to 3.4
us after a 16 to 0 update, and the row's figure is the 0 to 16 update, after
which V_CMD recovers more slowly. On the whole macro at transistor level,
with the decoder walking the units from 16 to 0, the off level was seen to
take longer than 25 us to come within 1 mV of its final value at every
sign-off corner, so the macro fails the update-to-valid row: the off level
dips and recovers through the string into its decoupling. No bench of the
whole macro times it yet, and the row stands in the pending list. A delay
read before the off level has settled after a 16 to 0 update reads code 0
high (design notes 1.13). The walk through the 16 single-code updates at tt
gives steps of 3.14 to 5.62 ps (main_walk, signoff sim at commit 6ed84fd).

9.1 Start-up
------------

The drive rail's start-up row (vdrv_start, 3.50 to 6.35 us to within 1 % of
the final rail over the four corners, schematic) is the regulator alone, with
VREF through 1 kohm and no other load on the reference. In the macro the trim
string charges its decoupling from the VREF pin through the same 1 kohm, so
the pin sags and the rail, at 17/14 of VREF, follows it: the rail takes
longer to settle than the row gives. The off-unit bias V_CMD - V_TRIM was
seen to settle after the rail, and no run of the whole macro from power-up
gives its time yet (section 10).

10. Trim procedure and yield
============================

The trim code is chosen once for each part, at 27 C and VDD = 3.3 V, and is
then held over temperature and supply. The procedure measures the 2 GHz group
delay at delay codes 0 and 16 at reference attenuation for each of the 8 trim
codes, and picks the code whose range lies nearest 68 ps without going under
60 ps. One check over all 17 codes at the chosen code then lists every step
over 6 ps and every step that does not rise. The untrimmed range (trim code
4, the reset code) and every miss are printed. Each delay is measured after
the off level has settled from the last update. After a change of trim code
alone, which moves the off level by one tap, the part waits for the
update-to-valid time of section 9. A full update of the delay code, such as
the step between codes 0 and 16 that each trim code needs, takes longer than
25 us to settle on the whole macro (section 9), so the wait after it must be
longer than the update-to-valid row, and no figure for it is given yet. After
power-up the first measurement waits until the bias V_CMD - V_TRIM has
settled, which is later than the drive rail (section 9.1); no run of the
whole macro from power-up gives that time yet. A measurement on an unsettled
off level reads the ranges wrong and can pick the wrong trim code.

Every figure, and the trim procedure, hold with each RF pin coupled through
50 pF to a 50 ohm port. With a larger coupling (10 nF a pin) the least delay
range over the attenuation states was seen under 60 ps at 105 C, and
start-up and update settling lengthen, because the pins' common modes charge
the coupling through the macro's bias resistors.

The yield was run on the model over 30 mismatch samples at tt (make
trim-yield at commit 6ed84fd, seeds 1 to 30 of the sign-off tool,
doc/records/trim_yield.csv).
In each sample every varactor unit is measured in a fixture of its own, so
each slice draws its own mismatch, on and at the off level of each of the 8
trim codes, with V_TRIM and V_CMD at the levels that the sample's transistor
chain gives. The procedure then runs on the model.

.. list-table:: Trim yield on the model at tt, 30 mismatch samples
   :header-rows: 1

   * - Figure
     - Model
     - Transistor chain, same runs
   * - samples with no miss
     - 30 of 30
     - 30 of 30
   * - trim code chosen
     - 5 in 22 samples, 6 in 8
     - 5 in 11 samples, 6 in 19
   * - untrimmed range (trim code 4)
     - 69.83 to 71.35 ps (sigma 0.36 ps)
     - 70.37 to 71.88 ps (sigma 0.36 ps)
   * - trimmed range
     - 67.15 to 68.96 ps
     - 67.06 to 69.00 ps
   * - largest step
     - 5.00 to 5.16 ps
     - 5.09 to 5.26 ps

The transistor column comes from the same runs, whose transistor chain draws
its own mismatch, so the two columns are two parts of one population, not one
part. The attenuator's devices, the line's fixed MIMs and coils and the unit
drivers are nominal in the model, and process, temperature and supply do not
vary in this yield. The nominal part at tt picks code 6 (section 5), whose
range of 67.29 ps lies 0.7 ps from the 68 ps target against 1.3 ps for code
5, so a sample whose ranges lie about 0.3 ps under the nominal part's picks
code 5. The model's untrimmed ranges lie 0.56 ps under the nominal transistor
chain's 71.26 ps on average, the transistor chain's 0.07 ps. Across the
sign-off corners the procedure picks trim codes 6, 4, 4 and 7 at tt, ss_hot,
ss_cold and ff_cold (chain_sp, section 5), and at ff_cold code 7 is the end
of the string.

.. image:: trim_yield.png
   :alt: Trimmed range over 30 mismatch samples, model

11. Decoder
===========

The decoder (rtl/ctrl.sv) registers DCODE, ACODE and TCODE on a rising CLK
edge with UPD high. Its outputs are registered: 16 thermometer bits in the
fill order of the delay line, 5 attenuator bits, 3 trim bits and CODE_ERR.
RST_N clears it asynchronously to delay code 0, attenuation state 31 and
trim code 4. The table gives its rows, from the CI run of section 4.

.. list-table:: Decoder rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
   * - logic_bench
     - failures, 51,320 vectors
     - at most 0
     - 0
   * - logic_reset
     - unknown outputs after reset
     - at most 0
     - 0
   * - logic_route
     - routing and DRC violations
     - at most 0
     - 0
   * - logic_setup_slow
     - setup slack, slow, 50 MHz
     - at least 0
     - 10.82 ns
   * - logic_hold_slow
     - hold slack, slow
     - at least 0
     - 0.66 ns
   * - logic_setup_fast
     - setup slack, fast, 50 MHz
     - at least 0
     - 13.78 ns
   * - logic_hold_fast
     - hold slack, fast
     - at least 0
     - 0.21 ns

The self-checking testbench compares the decoder with a reference model over
every code, update sequences, resets and codes out of range, and then drives
the level shifters of the netlist through ngspice's d_cosim and checks every
shifted output against the same model. The reset test starts with every
input unknown and counts output bits that are unknown or floating after
RST_N, over 61 checks. The decoder is built by the kit's stock OpenROAD flow
on sg13g2_stdcell (flow/run_flow.sh) at 50 MHz with a derate of 0.95 early
and 1.05 late, repaired at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners and timed at each corner on its own. It takes 234
cells after synthesis and about 4,900 um2 of placed cells after hold repair.
The flow's DRC count adds the detailed router's violations, antenna
violations and the kit's minimal DRC deck on the final GDS, without the
density rules, which judge a filled chip. The flow's LVS target fails as
installed and is not run.

12. Layout
==========

The attenuator core, with its five gate drivers and their level shifters, is
drawn by one Magic Tcl script (layout/at_core.tcl) in 34,358 um2. The P and N
lines run on Metal5, mirrored about the differential axis. Each cell's
switches and resistors sit along their line, each switch array has its own
substrate tie ring, the compensation MIMs sit beside their shunt columns,
and the level shifters and drivers form a row below. The core passes the
kit's KLayout DRC and LVS against its schematic (signoff/at.toml, same CI
run). The coil pairs (the input pair and the line's), the delay line's
units and the trim string are not drawn.

.. image:: at_core_layout.png
   :alt: Attenuator core layout

13. Model
=========

A Verilog-A model of the cells (model/dl_cell.va and model/at_cell.va,
compiled by OpenVAF) is written as their equations: each coil pair as two
inductors with their coupling, series resistance and winding capacitance,
each varactor unit as a capacitance and series resistance for its on and off
state at the held trim level, and each attenuator switch as Ron, Coff and
the capacitance across an on switch, with the cells' resistors, MIMs and the
extracted wiring of the core. The model bench takes every parameter from
simulations of the blocks through the corner's own netlists in the same run,
and compares the model chain with the transistor chain at all 17 codes at
reference attenuation, at the trim code that the procedure picks. The table
gives the worst difference of 2 GHz group delay (limit 1.5 ps).

.. list-table:: Model against transistors (model bench, CI run of section 4)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - largest 2 GHz group-delay difference, 17 codes
     - 0.436 ps
     - 0.412 ps
     - 0.350 ps
     - 0.450 ps
   * - trim code
     - 6
     - 4
     - 4
     - 7

The model carries the records too long for CI (make model-records at commit
6ed84fd): the full 1 to 3 GHz sweeps of all 544 states at each corner
(doc/records/model_states.csv and model_sweeps.csv) and the trim yield of
section 10. Within those runs the model was also compared with transistors
over every code at attenuation states 0 and 31 and over every state at code
16: within 0.35 to 0.45 ps of group delay in state 0 and 0.35 to 1.02 ps in
state 31 (the most at ff_cold), within 0.06 dB of the RMS attenuation step
error at the worst frequency and 0.50 deg of the phase variation (make
model-records, four corners). Over all 544 states the model meets every delay
row and the S11 row at every corner. Its S11 over the row's own states is
within 0.25 dB of the transistors' at tt, ss_hot and ss_cold, and 1.6 dB
worse at ff_cold (-10.91 against -12.52 dB; -10.69 dB over all 544 states).
It gives the chain's 2 GHz RMS attenuation step error at the worst delay code
as 0.48, 0.38, 0.40 and 0.73 dB at tt, ss_hot, ss_cold and ff_cold, over the
0.25 dB of the attenuator alone. A planted fault (one slice of a four-slice
varactor group drawn at L 0.6 um on one line) takes the model's difference
over the row's limit, so row model_agreement fails on it (fault run of the
same CI).

14. Open items
==============

The items below are not met, and each stands in the pending list that CI
prints, with its reason. The design notes give the attempts made on each.

.. list-table:: Open items
   :header-rows: 1

   * - Item
     - Best figure
     - Where it stands
   * - chain attenuation RMS step error, 2 GHz, code 16 (the macro's own row)
     - 0.319 dB at ff_cold (0.131 to 0.224 dB elsewhere)
     - the input coil pair matches the attenuator's reference state and not
       its attenuating states (design notes 1.42); also missed at the
       crossings ss_hot_bcs and ff_hot_low
   * - attenuator phase variation (stretch row)
     - 5.85 deg at ss_cold (4.13 and 5.49 deg at tt and ss_hot)
     - traded against the step error and the chain's S22 in the re-sized
       core (design notes 1.42)
   * - delay range at large signal
     - 55.0 ps at 6 dBm, 50.3 ps at 12 dBm (one tone, tt; 60.6 ps at 0 dBm)
     - stated in section 8 (design notes 1.28 and 1.34)
   * - devices beyond their rating (the macro's own row)
     - 50 at ss_cold, 0 at tt, ss_hot and ff_cold (soa, CI run)
     - unit level shifter outputs dip 0.42 V below VSS in the unit walk at
       ss_cold (design notes 1.38); the RF path holds every limit at
       13 dBm
   * - update-to-valid time on the whole macro (the macro's own row)
     - over 25 us after a 16 to 0 update at every sign-off corner (17.9 to
       20.9 us on the trim string alone)
     - the row's bench is the string alone with modelled charge; no bench
       of the whole macro times it yet (section 9)
   * - design targets
     - listed in the pending list
     - rows met, targets missed

The decoder's co-simulation lost one thermometer output in one single-tone
run. Every main bench now checks every thermometer output in each window, so
such a loss fails the run (design notes 1.29).
