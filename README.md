# incdelay-aligner

incdelay-aligner is a trimmed hard macro on IHP SG13G2 that aligns the main
and peaking branches of an integrated Doherty transmitter from 1 to 3 GHz. A
four-cell varactor delay line (17 codes, at least 60 ps of range) is placed in
cascade with a five-cell 0.5 dB step attenuator (32 states), differential at
100 ohm, ahead of the PA drivers. Level shifters drive the switches from a
SystemVerilog decoder at 1.2 V, and a 3-bit rppd resistor string, hung from a
replica of the varactor slice, trims the varactors' off level so that range
and step hold over process and temperature.

## 1. Block diagram

```
 VREF ─► [trim: rppd string + replica nmos, tap tree] ── V_CMA ≈ 1.0 V ─┐  ┌── V_CMD ≈ 2.1 V, V_TRIM
 INP/INN ─► [at: 8, 4 dB pi; 2, 1, 0.5 dB shunt] ─► DC block 30 pF ─► [dl: 4 pi cells, coil pair
 100 ohm        ▲ at_drv x 5                                          + 16 graded varactor units] ─► OUTP/OUTN
                │                                                     ▲ dl_drv x 16
          [ls x 24: VDDL to VDD]  ◄──  [ctrl: decoder]  ◄── CLK UPD RST_N DCODE ACODE TCODE
```

The delay line's 16 units are built from 5 um varactor slices (dl_var, and
dl_var4 for four slices in one finger group). Units of 6 to 16 slices are
placed on the line's nodes and switched in an order chosen from the chain's
2 GHz step profile. The attenuator, its five gate drivers and their level
shifters form one drawn block (at_core), and the chain is simulated with its
extraction.

## 2. Results

The table below holds the rows measured so far. Every figure comes from the
sign-off run of .ci/run (`signoff run signoff/aligner.toml`) on the
schematic, since no layout is drawn yet. The same figures were first printed
by `signoff sim` runs of each bench. The trim code is searched at 27 C and
3.3 V for the corner's process and held at the corner's own temperature and
supply.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| delay range, 2 GHz | at least 60 ps | 67.54 | 64.75 | 71.66 | 72.13 | chain_sp |
| largest delay step, 2 GHz | at most 6 ps | 4.42 | 4.36 | 4.72 | 4.84 | chain_sp |
| steps not rising | 0 | 0 | 0 | 0 | 0 | chain_sp |
| S11, 1 to 3 GHz, all listed states | at most -10 dB | -10.12 | -13.16 | -10.19 | **-8.03** | chain_sp |
| chain loss, 2 GHz, code 16 | at most 6 dB | 3.90 | 4.68 | 3.79 | 3.55 | chain_sp |
| chain input P1dB, 2 GHz | at least 12 dBm | above 20 | above 20 | above 20 | above 20 | chain_p1db |
| attenuator RMS step error | at most 0.25 dB | 0.169 | **0.252** | 0.238 | **0.342** | atten_sp |
| static power | at most 200 uW | 33.8 | | | | chain_power |
| main function, delay shift 0 to 16 | at least 60 ps | 66.76 | 66.85 | 71.20 | 69.06 | main |
| main function walk, largest step | at most 6 ps | 4.63 | | | | main_walk |
| attenuator phase variation (stretch) | at most 4 deg | **5.15** | **4.93** | **4.99** | **5.31** | atten_sp |
| delay step mismatch sigma (stretch) | at most 0.8 ps | 0.015 | | | | dl_mismatch |

Figures in bold miss their limit and stand in signoff/pending with their
reason. The chain_p1db sweep ends at 20 dBm without reaching 1 dB of
compression, so its figure is the top of the sweep. The decoder's bench
(logic_bench) checks 51,256 vectors in Icarus and 64 clocks of the decoder
driving the 24 level shifters through d_cosim, with no failure. The rows of
the Verilog-A model, the decoder's reset test and flow, and the planted
faults are not built yet.

## 3. Drawn attenuator core

The attenuator core is drawn by one Magic Tcl script (layout/at_core.tcl)
with the kit's layers. The P and N lines run on Metal5, mirrored about the
differential axis. Each cell's switches and resistors sit along their line,
each switch array has its own substrate tie ring, the compensation MIMs sit
beside their shunt columns, and the five level shifters and drivers form a
row below. `make layout` builds build/layout/at_core.gds, and
layout/plot_layout.py made doc/at_core_layout.png from it.

![Attenuator core](doc/at_core_layout.png)

Its own configuration, signoff/at.toml, passes the kit's KLayout DRC, LVS
against spice/at_core.spice and the leaf netlists, and capacitance
extraction, and it holds the specification's RMS step error row on the core
alone at tt, ss_hot and ff_cold. A planted layout fault (an open R2 link in
both pi cells, tests/faults/layout_r2_open.patch) makes LVS fail. The table
gives the drawn core's figures, from the `signoff run signoff/at.toml` of
CI.

AT_CORE_TABLE

## 4. Set-up

Two commands do all the set-up from a clone. The main job builds the netlists,
the drawn core and the decoder, and runs the chain's benches at the typical
corner, printing the results table. Most of its time is the main_walk
transient (MAIN_WALK_TIME in the last CI run):

    make main

The test command builds everything from source, runs the unit tests of the
measurement code, prints signoff/pending and runs the sign-off on every
configuration in signoff/. It is the command that .ci/run calls:

    make test

The project needs the sign-off tool `signoff`, which is installed on the
machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. It also needs xschem, ngspice 45 with its shared library,
Icarus Verilog, Magic, Netgen, KLayout (with the klayout module of
PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. Python packages (numpy,
scipy, scikit-rf, pytest, matplotlib) are installed into .venv from PyPI.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | hand-written levels above the leaf cells (coil pair, dl_cell, dl, at_core, trim_top, chain) and the decoder's d_cosim netlist |
| layout/ | Magic Tcl script of the attenuator core, its GDS post-step and plot script |
| benches/ | ngspice decks and the Python command benches |
| python/aligner/ | measurement code: Touchstone, group delay, two-tone delay, step error, P1dB, trim procedure, worst-case pick |
| tests/ | unit tests of the measurement code, with their cases in tests/cases, and the planted faults in tests/faults |
| rtl/, tb/ | decoder, its d_cosim wrapper, its self-checking testbench and the level shifter check |
| signoff/ | sign-off configurations (aligner.toml, and at.toml for the drawn core), locked limits copy, pending list, and the crossings configuration used outside CI |
| doc/ | design review, design notes (with the crossings table) and the layout plot |
