..
   ---------------------------------------------------------------------------
   design_notes.rst  design failures met, with cause and fix
   ---------------------------------------------------------------------------

==================================
incdelay-aligner: design notes
==================================

1. Failures and open misses
===========================

Each entry gives the failure as it was seen, its cause and the fix or the
state of the fix.

1.1 Attenuator step error at the switch-resistance extremes
-----------------------------------------------------------

The first cut's cells were sized at the typical switch resistance, and
atten_sp gave an RMS step error of 0.169, 0.252, 0.238 and 0.342 dB at tt,
ss_hot, ss_cold and ff_cold against 0.25 dB (schematic). R1, R2 and the arm
and shunt switches were then fitted over the four corners at once (least
squares and Gauss-Newton fits in a scratch probe that rebuilds the cells
from their sizes, checked against atten_sp). On the extracted core the
error is now 0.139 to 0.186 dB over the four corners (atten_sp, 1.17 and
1.18). Two effects keep it above the 0.15 dB target at
the extremes. The rppd sheet resistance moves by about 10 % between the
corners, which a matched pi cell follows but a shunt-only cell does not, and
the three shunt cells' conductances add on one node, so their dB compress
(all three engaged read 0.49 dB off at ss_cold, 3 GHz). The row is met, and
the 0.15 dB target is missed at ss_hot, ss_cold and ff_cold.

1.2 Attenuator phase variation
------------------------------

The first cut's phase variation across the 32 states at 2 GHz was 4.9 to
5.3 deg over the four corners against the stretch limit of 4 deg (atten_sp,
schematic). MIM capacitors across the resistor halves of the shunt arms now
compensate the switch capacitance that turns the phase as a cell engages.
The variation is 2.8 to 3.1 deg on the schematic, and 3.88 to 4.18 deg on
the extracted core (atten_sp), where the drawn wiring adds phase. The
stretch row misses at ss_hot and stands in the pending list.

1.3 Logic bench as a command bench
----------------------------------

The decoder's RTL testbench runs in Icarus, but the sign-off tool takes no
figure from a command bench that does not simulate the cells' netlist. The
bench now also runs a d_cosim deck (benches/logic_ls.sp) in which the decoder
drives the 24 level shifters at VDD through a 64-clock sequence, and every
level shifter output is compared with the decoder's rules at each clock. Two
deliberate bugs were applied to copies of the RTL while the check was
written (two thermometer bits swapped in the decoder, and in the d_cosim
wrapper alone); the second is seen only by the netlist part. Neither patch is
kept.

1.4 Full-update timing of the main bench
----------------------------------------

The decoder walks the thermometer one unit a clock toward a loaded code, to
spread the line common-mode charge of a full update. A short d_cosim run at
tt showed TH15 still low one clock after a load of code 16. The first main
bench allowed only four clocks between a full strobe and the end of its
window. It now allows 20 clocks for the 0 to 16 and 16 to 0 strobes. The walk
takes two clocks a code: the unit switches in the first, and the second holds
the window.

1.5 Two-tone window
-------------------

The first two-tone group-delay routine took a window of one difference period
(10 ns for 1.95 and 2.05 GHz), which holds 19.5 periods of the lower tone, so
each tone leaked into the other's bin. The window was then made the least
common period of both tones (20 ns). It is now back at one difference period,
with both tones, an offset and a drift fitted by least squares, which parts
the tones without leakage (section 1.10). A unit test recovers a known delay
from such a window on uneven time steps, and a window shorter than one
difference period must fail.

1.6 Differential two-port paired the wrong ports
------------------------------------------------

The first delay-line runs (schematic, scratch runs not kept) gave S11 of -2.4 dB and 93 ps at code 0, where an
ABCD cascade of the same ladder gave -15 dB and 138 ps. scikit-rf pairs
neighbouring single-ended ports, so the four-port ordered INP, OUTP, INN,
OUTN was converted with INP and OUTP taken as one pair. The ports are now put
in the order INP, INN, OUTP, OUTN before the conversion, and two unit tests
cover it: two separate 130 ps lines must pass the differential mode whole,
and 100 ohm across the input lines must give Sdd11 = -1/3. The attenuator
bench had its own reordering and was not affected.

1.7 Delay steps set by the position of a unit
---------------------------------------------

With 16 equal units filled interior nodes first, the chain's 2 GHz steps at
tt (schematic, scratch runs not kept) ran from 1.9 to 7.1 ps: a unit on the node next to the attenuator gave
about 2 ps, and one two nodes further on gave about 7 ps. The attenuator's
output (about 0.58 pF a side at reference attenuation, S22 of -14 dB) and the
line form an echo whose phase depends on where capacitance is added. Scaling
each unit by its own step did not converge: the units near the input grew to
twice their size while their steps stayed small, and S11 fell to -7.4 dB.

The fix places and grades the units together. An ABCD model of the chain
(the attenuator's differential S-parameters from ngspice at reference
attenuation, the DC block, the coils, and each 5 um slice as 24.2 fF on and
7.2 fF off) reproduced the ngspice steps of the equal units within 0.1 ps. A
search over node, slice count of each unit and the fixed capacitance of each
node found a set with no unit and no fixed capacitance on the first node,
five units on each interior node and one on the output node, and units of 6
to 16 slices. chain_sp then gave steps of 3.76 to 4.42 ps at tt after trim
(schematic), and 3.5 to 4.8 ps at the other three corners. The code 0 delay
grew from the planned 132 ps to about 183 ps, and the chain loss at code 16
is 3.9 dB at tt. The ABCD model and its search were scratch scripts and are
not kept in the project; every figure quoted here comes from chain_sp.

1.8 Trim window on the steep part of the C-V foot
-------------------------------------------------

The first trim string set V_TRIM 0.9 to 1.04 V below V_CMD, where an off
slice's capacitance changes by up to 5 fF in 20 mV. Measured in the chain
with an ideal V_TRIM (schematic, scratch runs not kept), the range falls from its fully-off value (74 ps at tt)
to 60 ps about 45 mV down the foot, and then steeply. The window was moved so
that tap 0 leaves the units fully off and the taps walk down the foot in
steps of 20, 20, 13, 8, 8, 7 and 6 mV, each worth about 1 to 2.3 ps of range.

The replica could not hold that window at V_CMD = 2.3 V: its gate sits
I x ROFFSET above V_CMD, and the offset needed (about 0.2 V) put the gate
above VREF. V_CMD was lowered to 2.1 V, which keeps the on units 2.1 V
into inversion and lowers the gate peak at 12 dBm to 3.0 V. The replica now
has the slices' length (1 um) and finger width (5 um); at W = 40 um and the
string current of 14 uA its Vgs follows the point where the range has fallen
6 ps within 10 mV over the four corners (same scratch runs). chain_sp at
tt gives 74.9 ps at tap 0 and 60.7 ps at tap 7 (schematic).

1.9 Unit driver too slow for a clock
------------------------------------

The first dl_drv (pmos W/L 1/2, nmos 0.5/2) took 44 ns in a scratch run to turn a 16-slice
unit on, and did not bring it to 90 % of V_TRIM in 100 ns when turning it
off, so a unit could not follow the decoder's walk of one unit a clock. It
is now pmos 8/0.5 and nmos 1/0.5: 4 to 7 ns on and 10 to 13 ns off at tt,
ss_hot and ss_cold (benches/dl_drv.sp with signoff sim, schematic).

1.10 Cost of the two-tone transient
-----------------------------------

The macro with the tones on takes about 2 s a nanosecond of simulated time
(5 ps steps, gear, schematic). The first main_walk run at tt took 38 minutes, and then
failed on a probe name. Four changes bring it down: the units' slices are laid as groups of
four fingers (dl_var4), which cuts the varactor devices from 386 to 156; the
tones are gated off between windows; the transient runs trapezoidal with a
tight truncation-error bound (trtol = 1), so it takes about 10 ps steps
under the tones and long ones while they are off; and the window is one beat
period (10 ns) with a least-squares fit of both tones, in place of 20 ns with
a projection. A 40 ns probe of the core at code 0 (schematic, run by hand
outside the sign-off tool, not kept) gave 187.71 ps with trapezoidal steps
against 187.22 ps with 2.5 ps gear steps.

1.11 Decoder not loaded in a run folder with capitals
-----------------------------------------------------

ngspice lowercases the model line of d_cosim, so the .vvp path built from
the project's absolute path could not be opened in a folder whose name has
capitals, and d_cosim then only warns and holds its outputs at 0 V. The
control netlist now loads ctrl.vvp from the folder ngspice runs in, every
bench copies it there, and "unable to open" is an error in the benches'
ngspice sessions.

1.12 String levels in the macro's first operating point
--------------------------------------------------------

In a probe of the macro transient with only V_TRIM preset (schematic, run
by hand, not kept), V_CMD started at
1.99 V and V_CMA at 0.96 V, where the core with its controls held at VDDL or
VSS gives 2.107 V and 1.007 V at tt. The decoder's outputs are not settled
in the first operating point, and the string's nodes, held by 200 pF through
tens of kohm, then move for microseconds. The main benches now preset V_TRIM,
V_CMD and V_CMA from the core's operating point at the held trim code and the
corner's condition.

1.13 Update-to-valid time after a 16 to 0 update
-------------------------------------------------

Each unit that turns off draws its charge from V_TRIM, so a 16 to 0 update
pulls V_TRIM down by 33 to 65 mV (main, schematic, four corners). The off
units then sit further up the C-V foot, and 400 ns after the update the
code 0 delay still reads 14 to 16 ps high at tt, ss_hot and ff_cold (0.6 ps
at ss_cold, where the foot lies further off). V_TRIM recovers through the
tap tree into its 200 pF, over microseconds.

The update-to-valid time is now stated and bounded by the row update_valid.
trim_step puts a full update's charge on the string as current pulses (12 pC
on V_TRIM, 4 pC a line on V_CMD, which dips V_TRIM by 74 to 81 mV, more than
the main bench sees) and times V_CMD - V_TRIM back to within 1 mV: 2.7 to 3.6
us after a 16 to 0 update and 18.0 to 21.0 us after a 0 to 16 update, where
V_CMD recovers more slowly (signoff sim at the four corners, schematic). The
datasheet gives 25 us. The main benches do not wait that long: they preset
the string and read the delay in a window 400 ns after the strobe, so their
code 0 figure after a 16 to 0 update reads high and is not used as a row.

The row bounds the string alone. On the whole macro at transistor level,
after a full 16 to 0 update with the decoder walking the units, the off
level was seen more than 1 mV from its final value beyond 25 us at every
sign-off corner, so the macro misses the row. No bench of the whole macro
times it yet, and it stands in the pending list (update_valid_macro).

1.14 Trim taps coarser than 2 ps of range
-----------------------------------------

With the taps of 1.8 (20, 20, 13, 8, 8, 7 and 6 mV) the range moved by 1.05
to 2.33 ps a tap (chain_sp at tt, schematic), over the 2 ps a tap that the
trim needs, because the foot steepens faster than the taps narrowed. Four
runs of chain_sp at tt set the taps from the measured range against tap
voltage:

.. list-table:: Tap attempts (chain_sp at tt, schematic)
   :header-rows: 1

   * - Taps (mV)
     - Range at trim codes 0 to 7 (ps)
     - Largest change a tap
   * - 20, 20, 13, 8, 8, 7, 6
     - 74.91 to 60.70
     - 2.33 ps
   * - 28.5, 15.6, 10.5, 7.9, 6.8, 5.8, 5.4 (linear fit)
     - 74.91 to 61.27
     - 2.02 ps
   * - 30, 15.4, 10.35, 7.9, 6.8, 5.8, 5.4
     - 74.91 to 60.83
     - 2.09 ps
   * - 30.5, 14.3, 10.1, 8.0, 6.8, 5.9, 5.3 (cubic fit of all 22 points)
     - 74.91 to 61.14
     - 2.00 ps

The last set is built. Each tap now moves the off slice's capacitance by 2.8
to 3.7 % of its on-off swing (trim_dc, four corners), and the reset tap
leaves a slice ratio of 2.41 to 2.86, above the 2.25 that the row
trim_unit_ratio asks.

1.15 Delay against input power
------------------------------

The delay rows are small-signal, so the datasheet gives the delay at codes 0
and 16 against input power. The main bench was run at tt with its two tones
(1.95 and 2.05 GHz) at each power below (main.py --power-dbm, schematic,
trim code 4, attenuator sizes before 1.16). Two tones at 6 dBm each give the
peak swing of one tone at 12 dBm.

.. list-table:: Group delay at 2 GHz against the power of each tone (main, tt, schematic)
   :header-rows: 1

   * - Power a tone
     - Code 0
     - Code 16
     - Range
     - Lowest attenuator node
   * - -10 dBm
     - 184.9 ps
     - 251.3 ps
     - 66.4 ps
     - 0.87 V
   * - 0 dBm
     - 185.2 ps
     - 251.3 ps
     - 66.1 ps
     - 0.58 V
   * - 6 dBm
     - 177.7 ps
     - 251.2 ps
     - 73.5 ps
     - 0.17 V
   * - 12 dBm
     - 166.8 ps
     - 250.9 ps
     - 84.1 ps
     - -0.62 V

Code 16 holds within 0.4 ps. Code 0 falls by 7 ps at 6 dBm a tone and by
18 ps at 12 dBm, where the review of the plan expected it to grow as the
swing drives off units into inversion. The cause was not found. At 12 dBm
a tone the attenuator's nodes swing below ground, so the switches' junctions
conduct. The delay figures therefore hold up to 0 dBm a tone, within
0.3 ps of the small-signal run.

These runs were made before the attenuator was re-sized, and the two-tone
reading proved misleading at large signal. The runs on the present design,
with single tones, are in 1.28.

1.16 Chain S11 at ff_cold
-------------------------

The chain's worst S11 over 1 to 3 GHz is set at every corner by attenuation
state 7 at delay code 16, where the 2, 1 and 0.5 dB shunt-only cells are all
engaged on the attenuator's output node and every varactor unit is on. The
three shunt cells take 3.5 dB by conductance across the line, which alone
reflects about -9.6 dB, and at code 16 the line sits at the low end of its
impedance window, so both reflections have the same sign. ff_cold is worst,
because the pi cells ahead of that node lose least there and attenuate the
reflection least. Each attempt below was run with chain_sp at ff_cold on the
schematic.

.. list-table:: Attempts on the chain's S11 at ff_cold (chain_sp, schematic)
   :header-rows: 1

   * - Attempt
     - S11 at ff_cold
   * - First cut (attenuator at about 0.66 pF a side)
     - -8.03 dB
   * - Attenuator re-sized to under 0.5 pF a side, with phase compensation
       (1.17)
     - -9.20 dB
   * - As above, with a fixed MIM of 101 fF and then 198 fF on the line's
       first node
     - -9.19 and -9.18 dB
   * - As above without the MIM, with the shunt cells moved between the 8
       and 4 dB cells
     - -8.08 dB

With the drawn core extracted (sign-off run of CI) the row reads -12.12,
-9.21, -11.97 and -9.27 dB at tt, ss_hot, ss_cold and ff_cold. At ss_hot the
worst state is now attenuation state 8 (the 4 dB cell engaged) at code 0:
the core alone reflects -10.1 dB in that state at 2 GHz (atten_sp,
extracted), because the re-centring of 1.17 narrowed the 4 dB cell's shunt
switch to 6.2 um, so its Ron is most of that arm at ss_hot, and at code 0 the
line sits at the high end of its window. A 12 um shunt switch with R1
shortened to keep the arm at tt gave an RMS step error of 0.30 dB at ss_hot
(scratch probe, schematic with the drawn wiring as fixed loads), so it was
not taken.

The fixed capacitance on the first node moves the range and the step
profile but not this reflection, and moving the shunt cells makes it worse.
The remedy left is to build the 2 dB cell as a matched pi cell, so that only
1.5 dB is taken by shunt cells (about -16 dB of reflection). That adds a
third series bypass to the path, about 0.9 dB of loss at ss_hot, where the
chain loss already stands near 4.8 dB against the row's 6 dB. That cell was
built (1.30), and the line was brought inside its window (1.33). ff_cold now
reads -10.78 dB. The row still misses at ss_hot, for the cause of 1.31.

1.17 Attenuator loss and capacitance over budget
------------------------------------------------

The first cut's attenuator lost 1.37 to 2.53 dB in its reference state at
2 GHz against 1.2 dB, and carried 660 to 720 fF a side against 0.5 pF, so its
S22 reached -7.7 dB at ff_cold. The two series bypasses were narrowed from
340 to 260 um and every other switch was re-fitted. Each attempt below was
run on the four corners in the scratch probe of 1.1 (schematic), the RMS
step error given as tt / ss_hot / ss_cold / ff_cold.

.. list-table:: Attenuator attempts (scratch probe and atten_sp, schematic)
   :header-rows: 1

   * - Attempt
     - RMS step error (dB)
     - Result
   * - First cut
     - 0.169 / 0.252 / 0.238 / 0.342
     - 720 fF a side, loss up to 2.53 dB
   * - Arm switches removed, bypass 250 to 450 um
     - above 0.9
     - the step no longer follows Ron, rejected
   * - Least squares on widths, bypass free (264 um)
     - 0.125 / 0.140 / 0.123 / 0.266
     - 502 fF
   * - Gauss-Newton on 12 sizes
     - 0.097 / 0.167 / 0.141 / 0.171
     - 486 fF, but the 4 dB shunt switch at 5.9 um
   * - Shunt switches held at 12 and 20 um, refit, MIM compensation
     - 0.096 / 0.186 / 0.164 / 0.174
     - 455 to 495 fF, phase 2.2 to 2.7 deg
   * - Refit with the drawn core's wiring (48, 94 and 50 fF on the input,
       middle and output nodes)
     - 0.104 / 0.176 / 0.163 / 0.160
     - built; 604 to 634 fF a side with that wiring

Two 250 um bypasses alone already lose 2.53 dB at ss_hot and 1.65 dB at tt
(Ron x W is 3.51 kohm um at ss_hot, 2.02 at tt and 1.28 at ff_cold, from
benches/sw_dev.sp), so the 1.2 dB budget cannot be met by two series
bypasses inside 0.5 pF. The reference loss stands at 1.38 to 2.75 dB on the
schematic, and the chain loss row (6 dB) is met. Reaching 1.2 dB needs one
bypass for both pi cells or an isolated-body switch, neither of which is
built.

1.18 Wiring of the drawn core over its estimate
-----------------------------------------------

The cells carried 4 to 6 fF of estimated wiring a node. The first drawing of
the core (layout/at_core.tcl) extracted 48, 94 and 50 fF on each line's
input, middle and output nodes, and the step error rose from 0.238 to
0.391 dB at ss_hot and stayed at 0.346 dB at ff_cold (signoff sim of
at_core_sp, extracted, at the first-cut sizes). The finger metal of the
switches was narrowed to 0.16 um, the cells were packed 1 um apart and the
MIM plates kept off the risers, which brought the middle node to 66 fF.
Most of what is left is the source and drain metal of the two 26-finger
bypasses and the 4 dB arm switch, so it can only fall with fewer fingers.
The estimated loads were taken out of the cells, and the sizes re-centred
with the drawn wiring (1.17). On the extracted core the step error is 0.139
to 0.186 dB over the four corners (atten_sp).

In the at_pi8, at_sh2 and at_sh1 schematics the compensation MIMs face
opposite ways in the two halves (top plate on the line in the P half, on the
switch node in the N half), so the drawn halves differ by about 1.4 fF on the
output node. This is not mended.

1.19 Gate rating of the short thick-oxide devices (open)
--------------------------------------------------------

The switches of the attenuator cells (L 0.45 um) and the unit driver's
devices (then L 0.5 um) took VDD on their gates, up to 3.6 V at ff_cold.
The process specification (section 2.4) rates a thick-oxide gate at 3.3 V
at 27 C only for L of 0.6 um or more. Lengthening the attenuator switches
to 0.6 um would raise Ron x C by at least a third (from the length ratio,
an estimate that was not simulated), against loss and match rows that are
already missed at ss_hot (1.31). The switches keep L 0.45 um because they
conduct with no DC drain-source voltage and their gates see the drive rail
less V_CMA. The unit driver's nmos is now L 0.6 um, and the drive rail of
1.36, in the macro as 1.37 gives, holds every driver's gate under 3.3 V.
The safe-area bench of 1.38 checks every device against its rating.

1.20 Decoder route stalled on one pin
-------------------------------------

With the platform's core margin of 17.5 um, the power ring's via stacks ended
about 1 um from the die edge, and the CLK pin on Metal3 sat within spacing of
a VDD stack. Detailed routing took 20 iterations and about three minutes to
clear that one violation. A core margin of 20 um (flow/config.mk) lets it
converge in 3 iterations, with no violation left (logic_flow, signoff sim).
The platform also reads the synthesis period only from a variable named
clk_period in the SDC, and synthesised for 0 ps under any other name.

1.21 Reset test blind to the delay target register
--------------------------------------------------

The reset test counts unknown outputs. It caught each output register left
out of the reset in scratch copies of the RTL (16, 5, 3 and 1 unknown bits
for TH, AT, TS and CODE_ERR, 25 for a synchronous reset), but not the delay
target register. Icarus sends an unknown condition of an if statement to its
else branch, and the thermometer walk is built of such statements, so an
unknown target never reaches an output. logic_bench does not see it either,
because each of its resets is followed by a load. The gap is stated in the
testbench.

1.22 Model of the varactor slice fitted at one frequency
--------------------------------------------------------

With each varactor leaf fitted as a series RC at 2 GHz alone, the model line
came out 0.43 ps slow at code 0 (line alone, tt, scratch run). The device's
susceptance falls faster with frequency than such a fit's, and group delay is
a slope. C and R are now fitted on the susceptance at 1.95 and 2.05 GHz, the
same pair of points as the delay. The modelled loss then runs about 0.13 dB
high at code 0.

1.23 Group of four slices is not four slices
--------------------------------------------

dl_var4 draws four 5 um slices as fingers of one device with shared
diffusion. At tt it carries 12 % less off capacitance and 4 % less on
capacitance a slice than dl_var. A model that scaled one slice was 3.3 ps
slow at code 0, so the model measures each leaf of the line on its own.

1.24 Attenuator model fast by half a picosecond
-----------------------------------------------

The first attenuator model was 0.56 ps fast against the extracted core
alone. An on series switch carries about 55 fF across it through its
bootstrapped gate, the switches' terminal loss had been dropped, and wiring
across inner nodes of a cell (4.7 fF across the 2 dB shunt switch) had no
node to land on. The switch model now has Con and a conductance at each
terminal, and the cells' inner nodes are ports of the Verilog-A modules.
The attenuator alone then agrees within 0.1 ps and 0.01 dB.

1.25 ngspice crash after loading a model library
------------------------------------------------

Loading an OSDI library with a circuit in memory made the next remcirc end
ngspice with a segmentation fault. The model bench removes the transistor
circuit first, then loads the models and the model deck.

1.26 Delay steps and attenuation through the chain away from reference
----------------------------------------------------------------------

The model's sweep of all 544 states (make model-sweeps, doc/records) shows
the attenuator and the line interacting. The attenuator's output match
changes with its state, and the echo between it and the line's input, which
sits anywhere in the 40 to 60 ohm window, moves the 2 GHz group delay of one
delay code by 12.9 to 16.3 ps across the 32 attenuation states. The delay
rows are judged at reference attenuation, where they are met, but away from
it the largest step reaches 7.32, 6.39, 7.23 and 8.29 ps at tt, ss_hot,
ss_cold and ff_cold, against 6 ps. The worst steps sit at codes 2 to 4 and
7 to 8 in attenuation states 5 to 7, 13 to 15, 21 to 23 and 29 to 31. The
same interaction puts the attenuation step error measured through the whole
chain at code 16 at 0.67 to 0.79 dB RMS at the worst frequency (0.43 to
0.51 dB at 2 GHz), and its phase variation at 6.0 to 6.6 deg, where the
attenuator alone holds 0.14 to 0.19 dB. The model bench
of the records checked these on transistors at attenuation state 31 and at
code 16 over every state: the transistors give largest steps of 7.37, 6.34,
7.28 and 8.38 ps, and the model agrees within 0.4 ps and 0.01 dB. No remedy
was tried. A better match at the attenuator's output, or a line whose input
node stays nearer 50 ohm, would shrink the echo, and both pull against the
S11 and loss figures of 1.16 and 1.17. chain_sp now judges the delay rows in
every state on transistors (1.32), the line was brought inside its window
and graded over every state (1.33), and the chain's attenuation error at
2 GHz, code 16, is a row of its own, now 0.09 to 0.18 dB.

1.27 Switch model under mismatch
--------------------------------

The model measures each column of a switch's admittance matrix on its own
fixture instance. Under mismatch two instances draw differently, and the
fitted terminal conductances came out at about plus and minus 500 uS, which
the attenuator cell model rejects as out of range. The trim yield keeps the
attenuator's devices at their nominal values (mm_ok=0 in those fixtures) and
draws mismatch only in the varactor units. A model bench run with mismatch
samples would meet the same rejection.

1.28 Delay against input power, one tone against two
----------------------------------------------------

The main bench was run at tt on the present design (make power-sweep,
extracted attenuator, trim code 1) with its two tones together, and with one
tone a run at 1.95 and at 2.05 GHz (main.py --tone-ghz). With one tone, the
group delay from the two runs' phases at code 0 rises from 179.4 ps at
-10 dBm to 196.1 ps at 12 dBm, while code 16 holds within 0.3 ps. That is
the growth the review of the plan expected as off units are driven toward
inversion, and it takes the range under 60 ps from 6 dBm up (57.3 ps at
6 dBm, 51.4 ps at 12 dBm). With both tones in one run, the code 0 figure
falls instead, to 165.0 ps at 12 dBm a tone, and at equal peak swing (two
tones at 6 dBm against one at 12 dBm) the two readings are 178.1 and
196.1 ps. The runs show that the two readings part from 6 dBm up, not why.
A scratch run outside the project showed the off units' S/D nodes following
the 100 MHz envelope of the two tones, which would give the two tones
unequal extra phase, but this was not isolated. The datasheet states the
single-tone figure, and the delay range of the specification holds for
inputs up to about 0 dBm. No remedy was tried. A stiffer hold of the off
units' S/D, or an off level further down the foot, would cut the growth,
at a cost in trim range.

On the final design (make power-sweep at commit 6ed84fd, tt, trim code 6)
the single-tone range is 66.3 ps at -10 dBm, 60.6 ps at 0 dBm, 55.0 ps at
6 dBm and 50.3 ps at 12 dBm, 0.7 to 3.0 ps under the earlier design's,
with the off level at 845 mV against 799 mV there. The two-tone code 0
figure now rises with power as the single-tone one does, and the two stay
within 2 ps of each other up to 15 dBm.

1.29 Thermometer output lost in co-simulation
---------------------------------------------

One single-tone run at 9 dBm (2.05 GHz) read code 16 about 2 deg low. A
rerun with the decoder's outputs probed showed TH14 never rising while TH15
did, and pairs of outputs moving on one clock, a state the RTL cannot
reach. The runs are deterministic, so the same run repeats it, and starting
the tone at 90 deg moved the transient's time steps and gave a clean run.
The cause in d_cosim or the event handling of ngspice was not found. The
single-tone mode of the main bench now checks every thermometer output
against its code in every window and fails otherwise. main and main_walk now
carry the same check (benches/main.py), so a lost output fails the run
instead of bending a figure. The cause of the lost output is still not
known.

1.30 Matched 2 dB cell
----------------------

With the 2, 1 and 0.5 dB cells all shunt-only, attenuation state 7 put
3.5 dB of conductance across the attenuator's output node, which alone
reflects about -9.6 dB, and the chain's S11 missed at ff_cold (1.16). The
2 dB cell is now a matched pi cell (xschem/at_pi2.sch) in which R2 is placed
directly across the series switch, with no arm switch, so its reference
state loses only R2 in parallel with Ron. A third 260 um bypass of the kind
the 8 and 4 dB cells use would have cost about 1.4 dB at ss_hot. The cells
now run pi8, pi4, pi2, sh1, sh05 from the input, and the output node carries
at most 1.56 dB of shunt-only conductance (ff_cold, atten_sp, extracted).

The bridged cell's step falls by 0.39 to 0.46 dB from ff_cold to ss_hot,
because the reference state's R2 in parallel with Ron rises with Ron while
the attenuating state has no Ron in series to follow it. Shunt switches of
60 um took out the shunt arm's part of that drift, and the rest was centred
between the corners. R2 was then lowered from 14.8 to 11.6 ohm with R1
re-centred, which gained 0.1 dB of chain S11 and 0.1 dB of loss. The 4 dB
cell's shunt switch went from 6.2 to 10 um and every size was re-fitted over
the four corners with the drawn wiring.

.. list-table:: Extracted core alone after the change (atten_sp, signoff sim, one corner a run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RMS step error, worst frequency
     - 0.175 dB
     - 0.222 dB
     - 0.223 dB
     - 0.149 dB
   * - Phase variation, 2 GHz
     - 3.70 deg
     - 3.57 deg
     - 4.22 deg
     - 3.63 deg
   * - Reference loss, 2 GHz
     - 2.26 dB
     - 3.19 dB
     - 2.28 dB
     - 1.72 dB
   * - Capacitance a side
     - 739 fF
     - 765 fF
     - 748 fF
     - 716 fF
   * - S11, worst state
     - -10.55 dB
     - -9.75 dB
     - -10.43 dB
     - -10.83 dB

The third bypass, the wider shunt switches and their wiring add about 140 fF
a side. The first drawing of the new cell failed the kit's DRC on rules
M2.b, TM1.b and MIM.e. The straps now meet the line at each switch's own
strap centre, clear of the series gate route, and the MIM's top-plate link
is the full plate width. In every cell the compensation MIMs now have their
top plate on the line in both halves, which mends the mirrored halves of
1.18.

1.31 Core reflection set by the bypass resistance (open)
--------------------------------------------------------

At ss_hot the core alone reflects up to -9.75 dB (state 8, and -9.7 dB in
its reference state), so no line behind it can bring the chain under
-10 dB there. In the reference state the three bypassed cells put about
35 ohm of series resistance in each line at ss_hot (two 260 um bypasses at
3.51 kohm um, and R2 in parallel with the 2 dB cell's switch). Its
differential input impedance is 157 - 40j ohm at 1 GHz and 106 - 71j ohm at
3 GHz. The attempts below were screened by resizing devices in the extracted
netlist with the drawn wiring held, and judged on the chain by the ABCD
cascade of benches/line_design.py over all 32 states. The built case agreed
with the full benches within 0.02 dB.

.. list-table:: Attempts on the core's match at ss_hot (chain S11 by ABCD cascade)
   :header-rows: 1

   * - Attempt
     - Chain S11 at ss_hot
     - Result
   * - pi8 bypass at 208 and 312 um
     - -9.03 and -8.87 dB
     - the 208 um case adds 0.21 dB of loss and 0.33 dB of step error
   * - pi4 bypass at 208 and 312 um
     - -8.81 and -9.10 dB
     - rejected
   * - pi2 switch at 90 and 135 um
     - -8.97 and -9.05 dB
     - rejected
   * - shunt and arm switches at a tenth of their width, no wiring on the line
     - -9.73 dB (core alone -10.51 dB)
     - a bound, not a design
   * - all drawn wiring removed
     - core alone -9.95 dB
     - a bound; the position of a capacitance barely matters
   * - arm switches at 0.7 of their width, re-centred
     - not judged
     - the 8 and 4 dB bits 0.7 dB off at ss_hot
   * - shunt switches at 0.6 of their width
     - 0.03 to 0.04 dB better
     - step error 0.24 to 0.25 dB at ss_hot
   * - 2 dB cell R2 at 11.6 ohm, R1 re-centred
     - -9.16 dB
     - built

Wider bypasses lose on capacitance what they gain on resistance, since the
switch's Ron x C is fixed by the device. The row needs a lower-resistance
bypass path: more gate drive than VDD - V_CMA at 3.0 V, an isolated-body
switch, or fewer series switches in the reference path. None of these fits
inside the attenuator as the specification draws it, so the s11 row stands
in the pending list with its best figure. The chain's S22 at ss_hot misses
for the same reason.

1.32 Every code in every state on transistors
---------------------------------------------

chain_sp now measures the 2 GHz group delay of all 17 codes in all 32
attenuation states after the trim search, and judges the delay rows over
every state. The states outside the S11 row's own take three points (1.95,
2.0 and 2.05 GHz), and the bench costs about 8 minutes a corner in place of
1, mostly operating points (0.3 to 0.9 s a state, about two thirds of them
with gmin stepping). Nodesets made it slower and gminsteps=0 much slower.

Each line node's capacitance is read with every coil of the line raised to
1 H and the bench's coupling capacitors to 1 uF, from one AC run at 2 GHz.
The ports then load the end nodes as plain 50 ohm, and the attenuator's
output is counted on L0. A probe first placed on xdut.xdl.outp loaded without
error but sat on a new, floating node, because the line's OUTP is a port of
the core; names are now resolved through the hierarchy. ngspice has no
coefficient parameter on a coupling, and @k.NAME[k] reads 0 before the first
analysis and the mutual inductance after it, so k is read while the coils
are at 1 H.

The old Touchstone writer passed a comment to a scikit-rf call that takes
none, so any caller giving a comment would have crashed. Every Touchstone
file of the benches and records now carries its port order in a comment
line (1 INP, 2 OUTP, 3 INN, 4 OUTN), and the project's reader of that line
(touchstone.port_order) fails on a file without one.

ngspice starts every analysis afresh (an operating point repeated in the
same state took 233 iterations both times), and its direct Newton solve
failed after its 100 iterations in 523 of the 566 analyses at tt before gmin
stepping took over. chain_sp now sets option noopiter, so every operating
point goes straight to dynamic gmin stepping. At tt the bench took 322 s in
place of 596 s (signoff sim of chain_sp, extracted core, on a machine shared
with other runs), with every printed figure unchanged and the Touchstone
files within 1e-8 dB. The KLU solver (it fails at once on a PSP noise node
and refuses nodesets), nodesets on every node from a solved state (0.5 to
0.8 s an operating point), gminfactor from 2 to 100 (the best at tt, 3, was
slower at ss_hot), spice3 gmin stepping (failed in 3 to 11 of 17 operating
points) and source stepping alone (about ten times slower) gained nothing.

1.33 Line inside its impedance window, graded over every state
--------------------------------------------------------------

The line of 1.7 put 77 and 74 slices on L1 and L2 (about 30 ohm a side at
code 16) and none on L0, so the line alone reflected -8.3 to -9.0 dB at codes
15 and 16, and in the chain the largest step reached 7.37 ps (tt) and
8.38 ps (ff_cold) in attenuation state 31, where the reference state gave
5.1 ps (chain_sp over every state, extracted attenuator, before the change).
The attenuator's output and the DC block's bottom plate already make L0 a
half node of about 41 ohm at L(1+k) = 2.0 nH, and at that inductance the
window and 64 ps of range before trim cannot both stand. L(1+k) is now
2.6 nH (lcoil 1.625 nH, k 0.6, 3.267 ohm for Q 10 at 2 GHz, in the coil model
and the Verilog-A model alike). L0 carries no units, and the 137 slices sit
on L1 to L3 (39 each) and OUT (20), each unit on one node or on the two ends
of its cell.

The grading comes from an ABCD cascade of the chain (python/aligner/ladder.py
and benches/line_design.py, `make line-design`). Its inputs are ngspice runs
of the project's own netlists at each corner and at the trim condition: the
extracted core's 32 states, both slice leaves on and over a grid of off
levels, the kit's capacitors and the trim string's taps. It searches the
fill order of the cells and grades the units by a mixed-integer minimax of
the step over every state at all four corners, anneals the best candidates
with a fixed seed and refines them on the exact step profile, with S11, S22,
loss and every node's window (41 to 59 ohm) in the cost. It writes
spice/dl.spice, took 13.5 minutes on one core, and a second run wrote the
same file. Against chain_sp at tt it agrees within 0.08 ps of range, 0.01 ps
of step and 0.6 fF of node capacitance. The planted fault
dl_drv_well_on_vdd patches the generated spice/dl.spice too (the driver's
new VDD pin), so its patch must be rebuilt whenever the line is generated
again.

The first design script read L0 about 32 fF low against chain_sp, and the
line left its window at ss_cold and ff_cold (38.8 ohm). It had added the
attenuator's output capacitance straight onto L0, without the 30 pF block in
series with the attenuator's resistive output. It now takes each node with
its coils open, as chain_sp does.

One slice's delay moves with the attenuation state by 1.2 to 10 times
(least on L1, most on OUT), because the attenuator's output match changes
with its state and echoes with the line. Grading on the reference state or
on the mean over the states left 6.3 to 7.6 ps. The attempts below were
judged by the cascade over all 32 states and checked on transistors where
the table says so.

.. list-table:: Grading attempts (largest step over the 32 states after trim)
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Least squares on delay gains, reference weighted, on the first
       2 dB cell (transistors at tt and ss_hot)
     - 6.19 ps
     - 7.37 ps
     - 
     - 
   * - Least squares with greedy refining, no match term
     - 5.25 ps
     - 5.70 ps
     - 
     - S11 -8.2 dB at tt, rejected
   * - The same with a floor on S11 and S22
     - 5.37 ps
     - 6.04 ps
     - 5.61 ps
     - 6.03 ps
   * - Continuous minimax (a bound, all 24 cell orders)
     - 5.6 to 5.8 ps
     - 
     - 
     - 
   * - Mixed-integer minimax, trust region
     - 
     - 6.16 to 6.41 ps
     - 
     - 
   * - Annealing from three starts
     - 
     - 6.04 to 6.17 ps
     - 
     - 6.00 to 6.05 ps
   * - Built (make line-design on the final core, transistors)
     - 5.56 ps
     - 6.06 ps
     - 5.59 ps
     - 5.78 ps

The row is met at tt, ss_cold and ff_cold and missed by 0.06 ps at ss_hot,
where the attenuator's output match is worst (its S22 alone reaches
-8.3 dB in state 16). The row stands in the pending list.

1.34 Trim window centred
------------------------

The trim search picked code 0, the end of the window, at ss_hot and ss_cold.
With the line of 1.33 it picks code 3 at tt, 1 at ss and 4 at ff, so every
corner keeps at least one tap either way, without a change to the string.
One tap moves the range by at most 1.89 ps at tt and 2.12 ps at ff_cold
(chain_sp). The off level at the chosen tap is still 824 mV at tt, on the
knee of the C-V curve, and 25 mV higher than the 798.8 mV of the line of 1.7
at its trim code 1. The trim settles wherever the line's range is 68 ps,
so moving every tap down by 20 to 40 mV only raised the chosen code, and a
line with less range left the ss part at code 0 with 0.6 to 1.2 ps a tap
(design script, --shift and margin scans). A lower off level needs the taps
above tap 1 about twice as wide, with ROFFSET lowered, which was not built.
The large-signal range of 1.28 stands open with it.

1.35 Decoupling of the units' source and drain
----------------------------------------------

The 10 um-long MOS decoupling of V_TRIM is about 0.4 pF at 1 GHz, so the off
units' source and drain followed the line's common-mode current at twice the
tone. Each unit driver now carries a 0.3 pF MIM on its S/D node, and a
50 x 50 um MIM decouples V_TRIM beside the units. With the MIM, the off
level one clock after turn-off fell to 99.14 % (ss_cold) and 98.01 %
(ss_hot) with the 8/0.5 pmos, so the pmos is now 16/0.5, which brings it
back to 100.0 % (dl_drv, schematic). A 16 to 0 update now draws 16 pC from
V_TRIM (10 pC into the slices, 6 pC into the MIMs), and trim_step carries
that charge. The main bench at ss_hot reads a V_TRIM dip of 80 mV after a
16 to 0 update (schematic line, extracted attenuator).

The DC block's first terminal is its top plate, and it faces the attenuator,
so the bottom plate and its 150 fF estimate to substrate now sit on L0,
where the design script counts them.

1.36 Drive rail under the gate rating
-------------------------------------

The gates of 1.19 took VDD, up to 3.6 V. The level shifters and the
attenuator, tap select and unit drivers are to run from a drive rail, VDRV,
which a low-dropout regulator (xschem/vdrv_reg.sch) holds at 3.04 V from
VDD 3.05 to 3.6 V, and about 2 mV under VDD below that. The nominal is
17/14 of VREF, from a divider of equal rhigh units. It was first 14/11
(3.19 V), which left the level shifters no room for the kick of their own
gate edges (1.39). The rail now leaves 260 mV to the rating, of which the
level shifters' edges take up to 0.2 V, and it costs the gates 0.26 V of
drive at VDD 3.3 V and none at VDD 3.0 V, where ss_hot sets the switches'
Ron. The 1 kohm in series with VREF carries only the string's current, so
the rail sits about 18 mV lower in the macro than on its own bench.

An nmos pair compares VREF with the divider, and its pmos mirror turns the
difference into the current of a diode-connected pmos, which the pass
device mirrors 30 times. The pass gate is therefore a low-impedance node,
and the only slow pole of the loop is the rail's decoupling, about 180 pF of
hv gate at L 5 um. A 5 Mohm rhigh resistor from VDD biases the pair with
4 uA, so the regulator starts from its supplies alone and draws no current
from VREF. Without VREF a 15 nA bleed from the pass gate keeps the rail at
0.44 V or more, so neither the pass device nor the VREF input device takes
the whole of VDD (at most 3.25 V on any pair of terminals, ss_hot at
VDD 3.6 V, vdrv_dc).

A full update drew 3.0 pC (units 0 to 16), 6.8 pC (attenuation state 31 to
0) and up to 1.5 pC (trim code) from VDD in a scratch transient of the
schematic core at tt, also not kept. vdrv_step puts 12 pC on the rail in
10 ns. The loop is judged by Tian's method, broken between the pass drain
(VPASS, a port of its own) and the rail, over VDD 3.0 to 3.6 V and DC loads
up to 10 uA: a continuous walk of one unit a clock draws about 6 uA, and a
full update every 5 us another 2.4 uA. The table gives the figures (signoff
sim, schematic).

.. list-table:: Drive rail at the corners (vdrv_dc, vdrv_loop, vdrv_start, vdrv_step)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - highest rail, VDD 3.0 to 3.6 V
     - 3.042 V
     - 3.043 V
     - 3.040 V
     - 3.041 V
   * - rail below VDD at VDD 3.0 V
     - 1.73 mV
     - 2.16 mV
     - 1.23 mV
     - 1.49 mV
   * - regulator current at the corner's VDD
     - 5.9 uA
     - 5.1 uA
     - 3.6 uA
     - 7.4 uA
   * - least phase margin, gain margin
     - 76.2 deg, 28.9 dB
     - 77.2 deg, 29.4 dB
     - 75.2 deg, 27.9 dB
     - 76.3 deg, 28.7 dB
   * - start-up to within 1 %, worst edge
     - 4.3 us
     - 4.8 us
     - 6.4 us
     - 3.5 us
   * - dip and recovery within 1 mV after 12 pC
     - 74.7 mV, 0.77 us
     - 76.3 mV, 1.35 us
     - 75.6 mV, 1.12 us
     - 72.0 mV, 0.52 us
   * - rail against the core testbenches' source
     - 6.0 mV
     - 7.1 mV
     - 4.3 mV
     - 5.6 mV

A 6/5 divider (3.0 V) was tried first and missed the recovery row at
ss_hot (2.08 us), because at VDD 3.0 V the loop then sits at the edge of
dropout and the pass device recovers the dip from a few millivolts of
drain-source voltage. 17/14 keeps the loop out of that edge.

No start-up overshoots its final rail. The
leaf testbenches of the level shifter, the unit driver and the trim string
now feed their leaves from the regulator. The drawn core's driver supply
pin is now VDRV (DRC and LVS clean, signoff run of at.toml with --only
drc,lvs), and the trim tree's devices are at their rated lengths (nmos
0.6 um, pmos 0.5 um; update-to-valid 20.9 us at ss_hot, trim_step). The
macro feeds that pin, the level shifters and the trim string from the
regulator, as 1.37 gives.

The unit driver's nmos is now 1.2/0.6 in place of 1/0.5. Driven from the
rail, it turns a unit on in 5.65, 8.49, 4.95 and 4.03 ns at tt, ss_hot,
ss_cold and ff_cold, against 5.60, 8.46, 5.25 and 3.91 ns for the 1/0.5
device driven from VDD (dl_drv). Its fault patch, dl_drv_well_on_vdd, now
was rebuilt on the new schematic, and still fails the unit_off_level row
(0.36 % at tt).

1.37 Chain operating point with the regulator in place
------------------------------------------------------

With vdrv_reg wired into the analog core (every level shifter, the trim
string and the core's rail pin on VDRV), each operating point of the core
testbench fell back further than the chain already does: 800 to 1640
iterations at tt, ss_hot and ff_cold, and at ss_cold gmin and source
stepping both failed and the transient operating point ended it after
5231 iterations and 37 s, against about 180 iterations and 1.1 to 1.3 s
with an ideal rail (scratch decks of the core testbench, op alone). The
chain without the regulator itself needs dynamic gmin stepping at every
corner, and without the trim string's MOS decoupling it converges directly,
so the regulator's loop adds to a marginal start rather than causing it
alone. The following were tried on scratch decks and none removed the
fallback: ideal resistors in place of rhigh, no bleed, a resistor across
the pass reference diode, an ideal tail source, a 20 or 100 uA load on the
rail, a larger divider current, itl1 of 400 and 1000, rshunt, gminfactor,
source stepping alone, the transient operating point alone (1100
iterations, 3 to 4 s) and nodesets. Nodesets on the rail and the pass gate
gave 26 to 1640 iterations with no order in their error, so no nodeset
rule holds across corners.

The regulator was therefore placed in the macro around the core rather
than inside it. aligner_core takes VDRV as a pin, and the macro, aligner,
holds the regulator and ties its output to that pin. The testbenches of
the macro (main, main_walk, chain_power and the main run of soa) simulate
the regulator's transistors, with one operating point each. The core
testbenches (chain_sp, chain_p1db, dl_mismatch, model, trim_yield and the
chain runs of soa) drive the pin from a source that follows the
regulator's equation, min(VDD, 17/14 VREF), on the same VREF node, and
the attenuator's own testbench does the same with VREF at 2.5 V. The
regulator's transistors keep within 4.3 to 7.1 mV of that source over VDD
3.0 to 3.6 V at the four corners (vdrv_dc, row vdrv_fixture_error, at most
20 mV). With the source in place the core's operating point takes the 180
iterations of the ideal rail.

1.38 Safe operating area and the absolute maximum input (open)
---------------------------------------------------------------

The soa testbench (benches/soa.py) takes every MOS device of the macro from
the flattened netlist (656 devices with the decoder's buffers) and prints
its worst VGS, VGD and VDS and its worst S/D-bulk or n-well forward bias.
It runs the main transient with the decoder acting (full strobes 0 to 16
and 16 to 0, trim changes from the reset code to 7 and to 0, and
attenuation 0 to 31) and the chain with one 2 GHz tone at the absolute
maximum input, in attenuation states 0 and 31 at delay codes 0 and 16, for
60 cycles a state with the last 20 kept. The limits stand once at the top
of the bench with their sources: 3.3 V on |VGS| and |VGD| of thick-oxide
devices (process specification, sections 2.4 and 2.5), 3.3 V on |VDS|
(the kit's hv model header), 1.65 V for thin oxide (section 2.1), L of at
least 0.6 um for thick-oxide nmos and 0.5 um for pmos, and 0.3 V of forward
bias, a project limit because the process specification gives none. The
kit's model cards also carry SOA parameters of 3.0 V (VGS_MAX, VDS_MAX)
and 1.6 V (VDB_MAX), which ngspice does not check and the bench does not
use.

The absolute maximum input, 13 dBm, is the highest input on a 0.5 dB grid
at which no device of the RF path is taken beyond a limit that it holds
with no input, at each of the four corners (soa_search, signoff sim with
signoff/records/soa.toml). At 13 dBm the attenuator's nodes stay between
-0.26 V (ss_hot, INP) and 2.37 V, and the line's between 1.21 and 2.91 V
(soa, schematic with the extracted core). The chain_p1db sweep now ends
there.

The largest |VDS| of a series switch while its VGS is above threshold is
0.10 to 0.13 V at 13 dBm, as the reasoning of 1.19 assumes. The shunt arm of
the 8 dB cell (xdut.xcore.xat.x20 in the extracted core) takes 0.87 V
(ff_cold) to 1.82 V (ss_hot) while on in attenuation state 31, so the
claim of no drain-source voltage does not hold for the pi cells' shunt
arms, and their exemption from the length rule rests on it alone.

The first runs found 198, 163, 157 and 198 devices beyond a rating at tt,
ss_hot, ss_cold and ff_cold, all of them drivers (28 of them the trim
tree's devices at L 0.45 um, since mended). The level shifters' outputs
dipped about 0.55 V below VSS at every strobe (1.39), and the tap select
and unit drivers took 3.6 V from VDD at ff_cold.

With the regulator in the macro (1.37), the rail at 3.04 V (1.36) and the
level shifter of 1.39, the soa testbench finds no device beyond a rating at
ff_cold (worst 3.21 V on a unit level shifter's pmos, 0.20 V of forward
bias) and 50 at ss_cold (signoff sim of soa at commit 6211fc8, schematic
with the extracted core), and none at tt and ss_hot (CI run at facfe9b). At
ss_cold every unit level shifter's OUTB dips to 0.42 V below VSS while the
units walk from code 16 to 0, and its pmos takes 3.41 V, and two
attenuator driver devices take 3.32 V. The unit level shifters drive the
unit driver's 16 um pmos gate, which the ls_flip testbench does not load,
and at ss_cold the pull-down that takes hold is weakest (VDDL 1.08 V on a
thin-oxide pull-up of 0.5/0.13 at -40 C), so OUT may still be falling when
G1 has let OUTB go. That reading was not checked by a run. The row
devices_over_rating and the planted fault that guards it
(tests/faults/core_rail_on_vdd.patch, the core's rail pin tied to VDD)
stand in the pending list.

1.39 Level shifter outputs kicked below VSS
-------------------------------------------

Each level shifter output dipped about 0.5 V below VSS at every flip, at
every corner (0.49 V at tt, 0.52 V at ff_cold, 0.44 V at ss_hot and
ss_cold in a scratch transient of the ls_flip testbench). The pull-down
that had held a node low let go at the same instant as the other side's
pull-down took hold. Its own channel charge and the falling complement,
through the cross pmos onto a node of about 20 fF, then
drove the node below VSS, where it forward-biased the pull-down's drain
and put 3.7 V or more across the other side's pmos.

Cross-coupled nmos keepers (1 to 4 um, L 0.6 um) cut the dip to 0.14 to
0.27 V, and 10 fF more on each node to 0.16 V at ff_cold, which still
leaves the pmos over 3.3 V on a 3.19 V rail. The level shifter now drives
each pull-down from its own thin-oxide inverter with a weak pull-down
(0.15/1): a pull-down takes hold within one inverter delay and lets go over
about a nanosecond, by which time the other side has fallen and the cross
pmos is already lifting the node. MN1 takes G1 from a second inverter pair
in place of IN.

With 1/0.13 pull-ups in those inverters the safe-area run at ff_cold still
found 49 devices over 3.3 V, all in the unit level shifters: a fast rising
gate kicks the high node, which only the weak cross pmos holds, through the
pull-down's gate-drain capacitance, and a unit level shifter's OUTB is
unloaded. The kick reached 0.25 V above a 3.19 V rail. The pull-ups are now
0.5/0.13 and the rail 3.04 V (1.36). A narrower or longer pull-up (0.3/0.13,
0.15/0.3) cut the kick further but let the dip return (0.28 to 0.54 V at
ss_cold and ff_cold).

The table gives the level shifter's worst excursions in a scratch variant
of the ls_flip testbench (its OUTB left unloaded, as in a unit) and the
ls_flip rows (signoff sim with the crossings configuration, schematic). The
flip and its 3-sigma pull-down margin are kept at every corner. The drawn
core carries the new level shifter (slice 26.8 um wide, DRC and LVS clean,
SIGNOFF PASS of at.toml).

.. list-table:: Level shifter edges (ls_flip and its unloaded variant)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - lowest output below VSS
     - 0.070 V
     - 0.071 V
     - 0.212 V
     - 0.064 V
   * - highest output above the rail
     - 0.171 V
     - 0.146 V
     - 0.147 V
     - 0.199 V
   * - output rise, nominal and 3 sigma weak pull-down
     - 1.83, 1.84 ns
     - 2.67, 2.70 ns
     - 2.08, 2.12 ns
     - 1.37, 1.36 ns

1.40 Input coil pair
--------------------

The chain's S11 at ss_hot was held at -9.33 dB by the core's input
capacitance and its bypass resistance (1.31). A coupled coil pair (cin) now
stands between INP/INN and the attenuator, outside the drawn core, so the
core's input capacitance becomes the far half node of an LC section. It
uses the line's coil model with its own values on the instance: lcoil
0.75 nH, k 0.6 (L(1+k) 1.2 nH a side), 1.508 ohm a coil for Q 10 at 2 GHz
and 18.46 fF a side of winding capacitance (40 fF for each 2.6 nH). The
Verilog-A model carries it as a dl_cell with cfix 0, its values read from
the same instance.

The line reader keeps cin apart from the line cells. Coil pairs named as
outside the line must be found and may not touch a line node, and any other
pair off the line still fails. cin keeps its value while the node
capacitance is read, so L0 sees the attenuator's output with the source
behind cin, as the design script's cascade does.

With the line of 1.33 held, cin raised the largest step over the states to
6.52, 6.37, 6.35 and 7.02 ps at tt, ss_hot, ss_cold and ff_cold (design
script's cascade), so cin and a regrade go together. Regraded with cin in
the cascade on the core of 1.30 (make line-design), chain_sp gave S11
-10.47 dB and a largest step of 5.76 ps at ss_hot, met for the first time,
and S11 -11.73 dB and 5.65 ps at tt. S22 stayed at -8.89 dB at ss_hot (code
16, state 16), set by the attenuator's output (1.42). The regraded line
leans on cin: without it the chain reflects -7.5 dB at code 6 near 3 GHz.

Other values of L(1+k) were screened on that line at ss_hot. Above 1.2 nH the
S11 gained little and the step grew, and the ff_cold step passed 6 ps from
1.4 nH up.

.. list-table:: Input coil pair screened at ss_hot (design script's cascade, core of 1.30)
   :header-rows: 1

   * - L(1+k)
     - S11
     - Largest step
     - Result
   * - 0.8 nH, line held
     - -9.79 dB
     - 5.59 ps
     - S11 row missed
   * - 1.0 nH, line held
     - -10.16 dB
     - 5.77 ps
     - little margin on S11
   * - 1.4 nH, line regraded
     - -10.56 dB
     - 5.86 ps (5.83 ps at ff_cold)
     - 0.09 dB of S11 for 0.1 ps more step
   * - 1.6 and 2.0 nH, line held
     - -10.65 and -10.81 dB
     - 6.09 and 6.54 ps
     - step row missed
   * - 1.2 nH
     - -10.47 dB
     - 5.76 ps
     - built

The first chain_sp at tt in that regrade gave a largest step of 7.07 ps, at
code 4 in state 17. At code 3 in that state gmin and source stepping both
failed, and ngspice took a transient operating point without an error. The
point held V_CMD at 1.39 V in place of 2.11 V and V_TRIM at 0.98 V in place
of 1.29 V, so 2.2 ps of delay was lost. The chain benches now run such an
analysis once more, and fail if the fallback happens twice. The rerun gave
4.95 ps in state 17. line_design's fixtures and the soa bench still take
their operating points without that guard.

The planted fault dl_drv_well_on_vdd patches the generated line, so make
line-design rebuilds its patch on the new line and checks it with git
apply. With the fault applied, dl_drv at tt misses unit_off_level (0.40 %),
and with dl_var4_short_slice applied the model bench at tt misses
model_agreement (2.63 ps), each in a scratch copy.

1.41 Length exemption granted switch by switch
----------------------------------------------

The soa testbench exempted every switch of the five cells from the 0.6 um
length rule, on the claim that they conduct with no drain-source voltage.
The pads' shunt arms held up to 1.82 V while on (1.38). The exemption is now
granted device by device: a switch at L 0.45 um is exempt only where its own
largest |VDS| while its VGS is above threshold, over the main transient and
every chain state at the absolute maximum input, stays under 0.2 V. A switch
at or over that figure, or with no figure, is beyond the length rule and
counts in devices_over_rating. The bench lists each exempt switch with its
figure and where it peaked, and prints switch_exempt_count and
switch_exempt_vds_max_v. A shunt switch takes its largest VDS in its own bit
alone, with the cells ahead of it bypassed, so the chain runs states 16, 8,
4, 2 and 1 at delay code 0 beside the four states of 1.38.

On the core of 1.30 (signoff sim of soa, the four states of 1.38) 122
switches were denied at ss_hot and 18 at tt. At ss_hot they were the 8 dB
cell's shunt arms (0.45 to 1.82 V) and R2 arm (0.77 V) in state 31, the 8 and
4 dB cells' bypasses in state 0 (0.269 and 0.238 V) and one 4 dB shunt arm
(0.45 V). At tt only the arms were denied, and the 8 dB bypass passed with
0.188 V. The figure of 0.10 to 0.13 V given in 1.38 holds for the 2 dB cell's
switch alone.

1.42 Attenuator re-sized for its match and the length rule
----------------------------------------------------------

With cin in front, the chain's S11 at ss_hot had no margin and its S22
missed (-8.89 dB at code 16, state 16), because the 8 dB pad's 18.1 um shunt
switch (about 190 ohm at ss_hot) was larger than its R1 of 147 ohm: the
pads were centred in attenuation, not in match. The length rule of 1.41 then
denied the pads' shunt and arm switches, and the 8 and 4 dB bypasses at
ss_hot. The attenuator was re-sized on three counts.

- Each pad's shunt switch is a small, fixed part of its arm, and R1 and R2
  are those of an 8 and a 4 dB pad with the switch's Ron at tt included
  (Design of Programmable Phase Shifters and Attenuators in 130nm CMOS
  Technology, section 3.2, eqs. 3.10 and 3.11).
- Every arm and shunt switch of the 8, 4, 2 and 1 dB cells is at L 0.6 um.
  The 0.5 dB switch keeps L 0.45 um on its own figure.
- The 8 and 4 dB bypasses are 468 and 403 um, so their on-state VDS at
  13 dBm stays under 0.2 V at ss_hot. The added input capacitance is taken
  by cin, now at L(1+k) 1.6 nH (lcoil 1.0 nH, 2.011 ohm a coil for Q 10 at
  2 GHz, 24.61 fF a side).

Sizes were screened on each extracted core by resizing devices in the
netlist with the drawn wiring held, over all 32 states at the four corners,
and the chain was judged by the ABCD cascade of benches/line_design.py with
cin and the line. Each size set was then drawn and extracted again. The
table gives the sizes built (width in um and fingers, resistances at tt with
the switch's Ron).

.. list-table:: Attenuator sizes
   :header-rows: 1

   * - Cell
     - Bypass
     - Arm switch
     - Shunt switch
     - R1 with Ron
     - R2 with Ron
     - MIM side
   * - 8 dB
     - 468/26, L 0.45
     - 100.32/8, L 0.6
     - 34.08/2, L 0.6
     - 222 ohm
     - 56.5 ohm
     - 12.25 um
   * - 4 dB
     - 403/26, L 0.45
     - 152.53/14, L 0.6
     - 18/2, L 0.6
     - 396 ohm
     - 27.0 ohm
     - 12.42 um
   * - 2 dB
     - 112.3/13, L 0.45
     - none
     - 46.8/4, L 0.6
     - 665 ohm
     - 17.0 ohm across the bypass
     - 8.86 um
   * - 1 dB
     -
     -
     - 88/8, L 0.6
     - 420 ohm
     -
     - 5.36 um
   * - 0.5 dB
     -
     -
     - 42/4, L 0.45
     - 914 ohm
     -
     - 6.49 um

The extracted core gives the figures below (signoff sim of atten_sp, one
corner a run). The core alone reflects about -7.8 dB in its reference
state, since it leans on cin at its input and on L0 at its output. The
drawn core measures 34,358 um2 and ends SIGNOFF PASS of at.toml.

.. list-table:: Extracted core after the re-size (atten_sp)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RMS step error, worst frequency
     - 0.112 dB
     - 0.153 dB
     - 0.173 dB
     - 0.183 dB
   * - Phase variation, 2 GHz
     - 4.13 deg
     - 5.49 deg
     - 5.85 deg
     - 3.20 deg
   * - Reference loss, 2 GHz
     - 2.35 dB
     - 2.94 dB
     - 2.22 dB
     - 1.93 dB
   * - Capacitance a side
     - 1055 fF
     - 1096 fF
     - 1070 fF
     - 1019 fF
   * - Core S22, state 16
     - -10.08 dB
     - -8.85 dB
     - -10.00 dB
     - -10.81 dB

The soa testbench at ss_hot (signoff sim, schematic with the extracted core)
finds no device beyond a rating and exempts every one of the 134 switch
fingers at L 0.45 um: the 8 dB bypass reads 0.169 V (state 4), the 4 dB
bypass 0.175 V (state 2), the 2 dB bypass 0.196 V (state 2) and the 0.5 dB
switch 0.121 V (state 1). The 2 dB bypass rose from 0.142 V because its R2
went from 11.6 to 17.0 ohm, so it holds its exemption with little margin.
The phase variation rose from 3.6 to 4.2 deg to 3.2 to 5.9 deg. Bringing it
to about 4 deg at the ss corners was screened at 0.228 dB of step error and
an S22 of -10.37 dB, and was not taken.

The chain's attenuation step error at 2 GHz and code 16 rose from 0.086 to
0.179 dB to 0.131 to 0.319 dB (chain_sp at the four corners), and misses its
row at ff_cold. The core's reference state is matched through cin, while
its attenuating states present about 100 ohm, which cin does not match, so
the mismatch loss changes with the state and adds to every step. The core
alone steps within 0.183 dB RMS. The row stands in the pending list; no
remedy was tried (re-centring the bits on the chain rather than on the core
alone would trade against the core's own row).

The attempts below failed or were superseded (extracted cores unless marked
screen).

.. list-table:: Attempts of the attenuator re-size
   :header-rows: 1

   * - Attempt
     - Figure
     - Cause
   * - First cut: shunt switches a fifth of the arm (69.3 and 37.6 um),
       338 um bypasses, larger MIMs
     - RMS 0.210, 0.248, 0.255, 0.149 dB; phase 7.5 to 9.9 deg; chain S22
       -9.68 dB at ff_cold (code 0, state 31); bypasses 0.238 and 0.207 V
       at ss_hot (soa)
     - fitted on the old extraction with devices resized (0.235 dB
       predicted at ss_cold); state 31 set by the shunt-only cells on the
       output node; bypass Ron
   * - Shunts at 145 and 77 um, arms 144 and 220 um (screen)
     - steps tilted by -0.18 and -0.15 dB from ff_cold to ss_hot
     - the shunts no longer cancel the arm's drift
   * - MIMs at 8 um (8 dB) and 7.63 um (2 dB), first cut
     - phase 4.5 to 5.7 deg, RMS 0.36 to 0.43 dB
     - the MIMs set the step's flatness against the bypass
   * - Bypasses held at 260 um
     - chain S11 -10.54 dB, S22 -9.99 dB at ss_hot (cascade)
     - bypass resistance (1.31)
   * - 1 and 0.5 dB cells moved ahead of the 2 dB cell, 338 um bypasses,
       re-centred and drawn
     - RMS 0.165 to 0.194 dB, chain S22 -10.79 dB at ss_hot and -10.87 dB
       at ff_cold (cascade); bypasses 0.237 and 0.207 V at ss_hot (soa,
       104 devices denied)
     - superseded by the wider bypasses, which keep the plan's cell order
   * - Bypasses widened, nothing else changed
     - RMS 0.263 dB at ss_hot, 1190 fF a side, chain S11 -8.6 to -9.1 dB
       with cin at 1.2 nH (screen)
     - the lower bypass Ron makes the 8 and 4 dB steps 0.1 to 0.2 dB too
       large
   * - Fit from the single-bit states only (screen)
     - 0.365 dB predicted at ff_cold where all 32 states gave 0.169 dB
     - bit errors do not add
   * - Fit on the step error alone (screen)
     - chain S22 -9.63 dB at ff_cold, state 31 (core output 28.8 ohm at
       1 GHz)
     - match not in the fit
   * - Shunts of 25 and 15 um (screen)
     - RMS 0.298 dB at ff_cold
     - most of R1 in the switch's Ron
   * - Drawn R1 half at l 0.405 um; line 0.4 um from a 15 um MIM plate
     - DRC Rppd.a, Rppd.e, Sal.a; M5.f
     - resistors widened to keep l at 0.5 um or more; the line clears the
       MIM top by 1.8 um
   * - Arm switches at 12 and 18 fingers (reordered core)
     - the planted fault layout_r2_open no longer failed LVS
     - R2 reached the output without the patched link; the built arms keep
       LVS failing with the fault
   * - Previous drawing of the built sizes
     - chain S22 -10.28 dB at ff_cold, state 31 (cascade)
     - 0.23 dB gained for 0.01 dB of RMS at ff_cold

1.43 Line graded again on the final core, coils at 2.8 nH
---------------------------------------------------------

The line was graded again on the core of 1.42 with cin at 1.6 nH (make
line-design). On the earlier re-sized core of 1.42's attempts, which put
810 to 841 fF a side on L0, a grade at L(1+k) = 2.6 nH left L0 at 39.3 and
39.5 ohm at ss_cold and ss_hot, under the 40 ohm of the line's window. The
built core puts 669 to 726 fF on L0. The table compares two grades on it
(design script's cascade after trim, worst over the four corners and the
32 states).

.. list-table:: Line grades on the final core (make line-design)
   :header-rows: 1

   * - Coils L(1+k)
     - Least range
     - Largest step
     - S11
     - S22
     - Node window
     - Trim codes tt, ss_hot, ss_cold, ff_cold
   * - 2.6 nH
     - 64.82 ps
     - 5.76 ps
     - -11.40 dB
     - -10.41 dB
     - 41.6 to 57.0 ohm
     - 2, 0, 0, 4
   * - 2.8 nH (built)
     - 61.17 ps
     - 5.46 ps
     - -11.65 dB
     - -11.05 dB
     - 41.7 to 55.2 ohm
     - 6, 4, 4, 7

The 2.8 nH line is built (lcoil 1.75 nH, 3.519 ohm for Q 10 at 2 GHz,
43.08 fF of winding capacitance, in the coil model and so in the Verilog-A
model): it gives the chain's S22, the row this work set out to close,
0.64 dB more margin and the step 0.3 ps more, for 3.7 ps less range at
ss_hot. Against chain_sp at tt it agrees within 0.08 ps of range, 0.02 ps of
step, 0.04 dB of S11 and S22 and 3 fF of node capacitance. The larger coil
adds range, so the trim now settles at code 7, the end of its window, at
ff_cold, and at code 6 at tt. The plan's centred window (1.34) yields here
to the match and step rows; a part at ff_cold still has 67.5 ps of range
at code 7, and no row sets a maximum. Margins of 0.125 on each node's
window (fewer slices, less range) took the least range to 60.4 ps at 2.8 nH
on the earlier core, and were not used.

The search builds its candidate lines with k 0.6 and the 40 fF winding
capacitance of ladder.Line's default, while the coil model now carries
43.08 fF at 2.8 nH; the INDUCTANCES setting of the script and the coil
model's lcoil are kept equal by hand. The grade therefore counts about
1.5 fF a side less on each node than the coil model, which is the 2 to 3 fF
by which the cascade and chain_sp differ at tt. The built line's figures
are chain_sp's. Taking the coil's values from the coil model in the search
changes the grade, so it waits for the next run of make line-design.

2. Crossings outside the sign-off corners
=========================================

The locked corners pair slow with hot and fast with cold. Each block's
shortest bench was also run at the crossings that those pairs leave out:
fast and hot at the low supply, slow and cold, the skewed processes for the
level shifter, and transistors against passives at the far ends. The
crossings are corners of signoff/crossings/crossings.toml, which is used only
through signoff sim and never by CI, and `make crossings` runs them. The
table below is the last such run, on the design of 1.42 and 1.43. The
chain meets its S11, S22 and delay rows at all three chain crossings, with
the least range 60.23 ps at ff_hot_low, and misses the project's row on its
attenuation step error at ss_hot_bcs and ff_hot_low, for the cause given in
1.42. That miss stands in the pending list. The crossing script judged the
level shifter's swing against VDD, which its output has not reached since it
runs from the drive rail (1.36), and so read four crossings at VDD 3.6 V as
not flipping; it now judges the swing against the rail that ls_flip prints.

.. begin crossings table, generated by benches/crossings.py (make crossings): do not edit by hand

The table below gives each block's short testbench at the crossings outside the sign-off
corners (signoff sim with signoff/crossings/crossings.toml, the attenuator core extracted
and every other block on its schematic). Rows are the configuration's own rows for that
bench. Targets are the design targets of the budget
table; the level shifter must flip within one 20 ns clock with nominal devices and
with both pull-downs 3 sigma weak, and the unit driver must settle an off unit within
0.4 % of V_TRIM and switch within that clock.

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 37 18

   * - Crossing
     - Block
     - Testbench
     - Main figures
     - Meets
   * - ss_hot_bcs (ss, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - chain
     - chain_sp
     - range 61.8 ps, largest step 5.36 ps, S11 -11.67 dB, S22 -11.88 dB, IL 4.51 dB
     - rows chain_atten_rms_step_error missed; targets missed: range >= 64 ps, S22 <= -12 dB
   * - ff_cold_wcs (ff, -40 C, VDD 3.6 V, VDDL 1.32 V, res and cap wcs)
     - chain
     - chain_sp
     - range 69.8 ps, largest step 5.48 ps, S11 -12.61 dB, S22 -12.05 dB, IL 3.83 dB
     - rows met; targets met
   * - ff_hot_low (ff, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - chain
     - chain_sp
     - range 60.2 ps, largest step 4.99 ps, S11 -12.66 dB, S22 -11.69 dB, IL 4.38 dB
     - rows chain_atten_rms_step_error missed; targets missed: range >= 64 ps, S22 <= -12 dB
   * - ff_hot_low (ff, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - attenuator
     - atten_sp
     - RMS step error 0.190 dB, reference IL 2.56 dB, 1044 fF a side, phase variation 3.06 deg
     - rows met; targets missed: RMS error <= 0.15 dB, <= 500 fF a side
   * - ss_cold_low (ss, -40 C, VDD 3.0 V, VDDL 1.08 V, res and cap wcs)
     - attenuator
     - atten_sp
     - RMS step error 0.173 dB, reference IL 2.22 dB, 1070 fF a side, phase variation 5.85 deg
     - rows atten_phase_variation missed (stretch); targets missed: RMS error <= 0.15 dB, <= 500 fF a side, phase <= 4 deg
   * - ss_hot_bcs (ss, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - attenuator
     - atten_sp
     - RMS step error 0.239 dB, reference IL 2.89 dB, 1098 fF a side, phase variation 3.06 deg
     - rows met; targets missed: RMS error <= 0.15 dB, <= 500 fF a side
   * - ff_cold_wcs (ff, -40 C, VDD 3.6 V, VDDL 1.32 V, res and cap wcs)
     - attenuator
     - atten_sp
     - RMS step error 0.208 dB, reference IL 1.95 dB, 1017 fF a side, phase variation 6.21 deg
     - rows atten_phase_variation missed (stretch); targets missed: RMS error <= 0.15 dB, <= 500 fF a side, phase <= 4 deg
   * - ff_hot_low (ff, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.17 ns, fall 0.39 ns, 3 sigma weak pull-downs: rise 2.17 ns, fall 0.40 ns, margin 111 sigma beyond 3 sigma
     - targets met
   * - ss_cold_low (ss, -40 C, VDD 3.0 V, VDDL 1.08 V, res and cap wcs)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.08 ns, fall 0.55 ns, 3 sigma weak pull-downs: rise 2.12 ns, fall 0.57 ns, margin 59 sigma beyond 3 sigma
     - targets met
   * - sf_cold_high (sf, -40 C, VDD 3.6 V, VDDL 1.08 V)
     - level shifter and attenuator driver
     - ls_flip
     - rise 1.76 ns, fall 0.44 ns, 3 sigma weak pull-downs: rise 1.79 ns, fall 0.46 ns, margin 65 sigma beyond 3 sigma
     - targets met
   * - sf_hot_high (sf, 105 C, VDD 3.6 V, VDDL 1.08 V)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.33 ns, fall 0.49 ns, 3 sigma weak pull-downs: rise 2.35 ns, fall 0.51 ns, margin 88 sigma beyond 3 sigma
     - targets met
   * - fs_cold_low (fs, -40 C, VDD 3.0 V, VDDL 1.08 V)
     - level shifter and attenuator driver
     - ls_flip
     - rise 1.82 ns, fall 0.43 ns, 3 sigma weak pull-downs: rise 1.85 ns, fall 0.44 ns, margin 81 sigma beyond 3 sigma
     - targets met
   * - fs_hot_low (fs, 105 C, VDD 3.0 V, VDDL 1.08 V)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.42 ns, fall 0.48 ns, 3 sigma weak pull-downs: rise 2.44 ns, fall 0.49 ns, margin 105 sigma beyond 3 sigma
     - targets met
   * - ss_cold_high (ss, -40 C, VDD 3.6 V, VDDL 1.08 V)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.06 ns, fall 0.56 ns, 3 sigma weak pull-downs: rise 2.10 ns, fall 0.57 ns, margin 58 sigma beyond 3 sigma
     - targets met
   * - ss_hot_bcs (ss, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - level shifter and attenuator driver
     - ls_flip
     - rise 2.66 ns, fall 0.60 ns, 3 sigma weak pull-downs: rise 2.70 ns, fall 0.61 ns, margin 82 sigma beyond 3 sigma
     - targets met
   * - ff_cold_wcs (ff, -40 C, VDD 3.6 V, VDDL 1.32 V, res and cap wcs)
     - level shifter and attenuator driver
     - ls_flip
     - rise 1.37 ns, fall 0.21 ns, 3 sigma weak pull-downs: rise 1.37 ns, fall 0.22 ns, margin 152 sigma beyond 3 sigma
     - targets met
   * - ff_hot_low (ff, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - unit driver
     - dl_drv
     - off level 100.00 % of V_TRIM one clock after turn-off, on in 7.3 ns, off in 5.8 ns
     - rows met; targets met
   * - ss_cold_low (ss, -40 C, VDD 3.0 V, VDDL 1.08 V, res and cap wcs)
     - unit driver
     - dl_drv
     - off level 100.00 % of V_TRIM one clock after turn-off, on in 5.0 ns, off in 8.6 ns
     - rows met; targets met
   * - ss_hot_bcs (ss, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - unit driver
     - dl_drv
     - off level 100.00 % of V_TRIM one clock after turn-off, on in 8.1 ns, off in 8.0 ns
     - rows met; targets met
   * - ff_cold_wcs (ff, -40 C, VDD 3.6 V, VDDL 1.32 V, res and cap wcs)
     - unit driver
     - dl_drv
     - off level 100.00 % of V_TRIM one clock after turn-off, on in 4.4 ns, off in 5.7 ns
     - rows met; targets met
   * - ff_hot_low (ff, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - trim string
     - trim_dc
     - reset-tap ratio 2.45, string 16.2 uA, tap steps 5.7 to 32.9 mV
     - rows met; targets met
   * - ss_cold_low (ss, -40 C, VDD 3.0 V, VDDL 1.08 V, res and cap wcs)
     - trim string
     - trim_dc
     - reset-tap ratio 2.77, string 12.4 uA, tap steps 5.1 to 29.9 mV
     - rows met; targets met
   * - ss_hot_bcs (ss, 105 C, VDD 3.0 V, VDDL 1.08 V, res and cap bcs)
     - trim string
     - trim_dc
     - reset-tap ratio 2.26, string 15.3 uA, tap steps 5.4 to 31.0 mV
     - rows met; targets met
   * - ff_cold_wcs (ff, -40 C, VDD 3.6 V, VDDL 1.32 V, res and cap wcs)
     - trim string
     - trim_dc
     - reset-tap ratio 3.00, string 13.2 uA, tap steps 5.5 to 31.8 mV
     - rows met; targets met

.. end crossings table, generated by benches/crossings.py
