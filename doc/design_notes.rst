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

The atten_sp bench of the sign-off run gives an RMS step error of 0.169 dB at
tt and 0.238 dB at ss_cold, but 0.252 dB at ss_hot and 0.342 dB at ff_cold,
against 0.25 dB (schematic). The cell resistors are sized at the typical switch
resistance, not centred over the spread from ff, -40 C, 3.6 V to ss, 105 C,
3.0 V. The fix (centring R1 and R2 over that spread) is not made yet, and the
row stands in the pending list.

1.2 Attenuator phase variation
------------------------------

The phase variation across the 32 states at 2 GHz is 4.9 to 5.3 deg over the
four corners against the stretch limit of 4 deg (atten_sp, schematic). The
shunt cells' switch capacitance turns the phase as they engage, and no phase
compensation is placed yet.

1.3 Logic bench as a command bench
----------------------------------

The decoder's RTL testbench runs in Icarus, but the sign-off tool takes no
figure from a command bench that does not simulate the cells' netlist. The
row waits for the bench to be joined to a d_cosim deck in which the decoder
drives the level shifters.

1.4 Full-update timing of the main bench
----------------------------------------

The decoder walks the thermometer one unit a clock toward a loaded code, to
spread the line common-mode charge of a full update. A short d_cosim smoke
run at tt showed TH15 still low one clock after a load of code 16. The first
main bench allowed only four clocks between a full strobe and the end of its
window. It now allows 20 clocks for the 0 to 16 and 16 to 0 strobes, and
keeps four for the single-code steps of the walk. The bench has not yet run,
because the delay line is not built.

1.5 Two-tone window
-------------------

The first two-tone group-delay routine took a window of one difference period
(10 ns for 1.95 and 2.05 GHz), which holds 19.5 periods of the lower tone, so
each tone leaked into the other's bin. The window is now the least common
period of both tones (20 ns), and the unit test that checks a short window
failing caught the slip.
