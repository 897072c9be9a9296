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
 VREF ─► [trim: rppd string + replica nmos, tap tree] ── V_CMA ≈ 1.0 V ──────┐  ┌── V_CMD ≈ 2.1 V, V_TRIM
 INP/INN ─► [cin: coil pair] ─► [at: 8, 4, 2 dB pi; 1, 0.5 dB shunt] ─► DC block 30 pF ─► [dl: 4 pi cells, coil pair
 100 ohm     1.6 nH                   ▲ at_drv x 5                          + 16 graded varactor units] ─► OUTP/OUTN
                                      │                                     ▲ dl_drv x 16
          [ls x 24: VDDL to VDRV]  ◄──  [ctrl: decoder]  ◄── CLK UPD RST_N DCODE ACODE TCODE
                │
 VDD, VREF ─► [vdrv_reg: drive rail VDRV, 17/14 of VREF, 3.04 V at most]
```

An input coil pair (cin, L(1+k) = 1.6 nH a side, Q 10 at 2 GHz) ahead of
the attenuator turns the core's input capacitance into the far half node of
an LC section. It and the line's coils lie outside the drawn core and use
the macro's own coil model.

The delay line's 16 units are built from 5 um varactor slices (dl_var, and
dl_var4 for four slices in one finger group), 137 in all, on the line's nodes
L1 to OUT. Each unit sits on one node or on both ends of its cell, and every
node stays inside the 40 to 60 ohm window at every code on coils of
L(1+k) = 2.8 nH. The grading and the fill order come from an ABCD cascade of
the whole chain over all 32 attenuation states at the four corners
(`make line-design`, benches/line_design.py), which writes spice/dl.spice.
The attenuator, its five gate drivers and their level shifters form one drawn
block (at_core), and the chain is simulated with its extraction.

## 2. Results

The datasheet (doc/datasheet.rst) describes the macro in full. The table
below holds every row of the specification and the project's own rows.
Every figure comes from the sign-off run of .ci/run (`signoff run
signoff/aligner.toml`) in a clean clone with an empty HOME at commit
3f05f13, except the rows named below the table. No netlist, bench or limit
has changed since. The View column says
what was simulated: "extracted" rows run the attenuator core from its Magic
extraction (capacitance only) and every other block from its schematic,
"schematic" rows touch no drawn block, and the model row compares the
Verilog-A model with the extracted chain. The trim code is searched at 27 C
and 3.3 V for the corner's process and held at the corner's own temperature
and supply. The delay rows are the worst over all 32 attenuation states.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | View |
|---|---|---|---|---|---|---|---|
| delay range, 2 GHz, least over the states | at least 60 ps | 63.31 | 61.17 | 67.45 | 67.57 | chain_sp | extracted |
| largest delay step, 2 GHz, over the states | at most 6 ps | 5.12 | 5.46 | 5.39 | 5.27 | chain_sp | extracted |
| steps not rising, over the states | 0 | 0 | 0 | 0 | 0 | chain_sp | extracted |
| S11, 1 to 3 GHz, all listed states | at most -10 dB | -12.70 | -12.02 | -11.65 | -12.52 | chain_sp | extracted |
| chain loss, 2 GHz, code 16 | at most 6 dB | 4.11 | 4.61 | 3.91 | 3.77 | chain_sp | extracted |
| chain input P1dB, 2 GHz | at least 12 dBm | 13 (top) | 13 (top) | 13 (top) | 13 (top) | chain_p1db | extracted |
| attenuator RMS step error | at most 0.25 dB | 0.112 | 0.153 | 0.173 | 0.183 | atten_sp | extracted |
| static power | at most 200 uW | 53.3 | | | | chain_power | extracted |
| main function, delay shift 0 to 16 | at least 60 ps | 66.66 | 67.57 | 68.63 | 67.86 | main | extracted |
| main function walk, largest step | at most 6 ps | 5.62 | | | | main_walk | extracted |
| model against transistors, 2 GHz delay | at most 1.5 ps | 0.436 | 0.412 | 0.350 | 0.450 | model | model, extracted |
| decoder bench failures | 0 | 0 | | | | logic_bench | RTL, schematic ls |
| decoder unknown outputs after reset | 0 | 0 | | | | logic_reset | RTL |
| decoder route violations | 0 | 0 | | | | logic_flow | routed |
| decoder setup / hold slack, slow | at least 0 ns | 10.82 / 0.66 | | | | logic_flow | routed |
| decoder setup / hold slack, fast | at least 0 ns | 13.78 / 0.21 | | | | logic_flow | routed |
| attenuator phase variation (stretch) | at most 4 deg | **4.13** | **5.49** | **5.85** | 3.20 | atten_sp | extracted |
| delay step mismatch sigma (stretch) | at most 0.8 ps | 0.030 | | | | dl_mismatch | extracted |
| chain S22, listed states | at most -10 dB | -12.04 | -11.04 | -12.29 | -11.17 | chain_sp | extracted |
| chain attenuation RMS step error, 2 GHz, code 16 | at most 0.25 dB | 0.197 | 0.224 | 0.131 | **0.319** | chain_sp | extracted |
| line node impedance, least | at least 40 ohm | 42.0 | 41.8 | 41.7 | 42.1 | chain_sp | extracted |
| line node impedance, largest | at most 60 ohm | 53.8 | 52.9 | 54.2 | 55.2 | chain_sp | extracted |
| unit off level one clock after turn-off | at least 99.6 % | 100.0 | 100.0 | 100.0 | 100.0 | dl_drv | schematic |
| slice capacitance ratio at the reset tap | at least 2.25 | 2.63 | 2.41 | 2.77 | 2.86 | trim_dc | schematic |
| update-to-valid time, trim string alone with modelled update charge | at most 25 us | 19.4 | 20.9 | 20.9 | 17.9 | trim_step | schematic |
| drive rail, highest over VDD 3.0 to 3.6 V, regulator alone | at most 3.3 V | 3.042 | 3.043 | 3.040 | 3.041 | vdrv_dc | schematic |
| drive rail below VDD at VDD 3.0 V, regulator alone | at most 10 mV | 1.73 | 2.16 | 1.23 | 1.49 | vdrv_dc | schematic |
| drive rail loop phase margin, regulator alone | at least 60 deg | 76.2 | 77.2 | 75.2 | 76.3 | vdrv_loop | schematic |
| drive rail start-up to 1 %, regulator alone | at most 10 us | 4.25 | 4.85 | 6.35 | 3.50 | vdrv_start | schematic |
| drive rail against the core testbenches' source, regulator alone | at most 20 mV | 5.96 | 7.07 | 4.27 | 5.57 | vdrv_dc | schematic |
| devices beyond their rating | 0 | 0 | 0 | **50** | 0 | soa | extracted |

The last thirteen rows are the project's own. The update-to-valid row and the
drive rail rows come from signoff sim at commit 6ed84fd, on the netlists of
that CI run: the first is the trim string alone, which the whole macro misses
(pending), and the others the regulator alone (datasheet, sections 9 and
9.1). Every other row comes from the CI run named above, which took 3630 s on
8 cores (a `make crossings` run shared the cores for its first quarter hour),
rc 0, with aligner SIGNOFF OPEN and every miss pending and at SIGNOFF PASS.
The input coil pair and the re-sized attenuator (design notes 1.40 and 1.42)
brought the chain's S11, S22 and delay step inside their rows at every
corner: S11 is -11.65 dB or better, S22 -11.04 dB or better and the largest
step 5.46 ps or less. Figures in bold miss their limit and stand in
signoff/pending with their reason. The chain's attenuation step error at 2
GHz rose with the coil pair, whose match holds in the reference state and not
in the attenuating states, and misses at ff_cold (design notes 1.42). The
devices row misses at ss_cold, where the unit level shifters dip below VSS in
the walk of the units (design notes 1.38). The trim search picks codes 6, 4,
4 and 7, so ff_cold settles at the end of its window (design notes 1.43). The
chain_p1db sweep ends at the absolute maximum input, 13 dBm (datasheet
section 3.1), without 1 dB of compression at any corner, so the figure is the
top of the sweep. The decoder's bench checks 51,256 vectors in Icarus and 64
clocks of the decoder driving the level shifters through d_cosim, and the
main benches check every thermometer output in each window. The three planted
faults of the configuration are caught in the same run, and the open R2 link
fails the drawn core's LVS. The soa testbench grants every switch at L 0.45
um its length exemption from its own on-state VDS at 13 dBm: the largest, the
2 dB bypass at ss_hot, reads 0.199 V against 0.2 V. The CI run took longer
than the 40 minutes at 942af3d because the soa testbench now runs nine chain
states at each corner. Every figure, and the trim procedure, hold with each
RF pin coupled through 50 pF to a 50 ohm port. With a larger coupling (10 nF
a pin) the least delay range over the attenuation states was seen under 60 ps
at 105 C, and start-up and update settling lengthen, because the pins' common
modes charge the coupling through the macro's bias resistors.

The records too long for CI run on the model (`make model-records`, at
commit 6ed84fd, doc/records): every one of the 544 states at each corner,
and the trim yield over 30 mismatch samples at tt, which has no miss in 30
of 30 samples and picks trim code 5 in 22 and 6 in 8. Over all 17 codes the
model gives the chain's 2 GHz attenuation step error at the worst code as
0.38 to 0.73 dB (datasheet, section 6). The delay at codes 0 and 16 against
input power (`make power-sweep` at commit 6ed84fd, tt) is in the datasheet,
section 8: with one tone the range is 60.6 ps at 0 dBm and falls under
60 ps from 6 dBm up (55.0 ps at 6 dBm, 50.3 ps at 12 dBm).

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
the 8 and 4 dB cells, tests/faults/layout_r2_open.patch) makes LVS fail. The table
gives the drawn core's figures, from the `signoff run signoff/at.toml` of
CI.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| RMS step error, core alone (at most 0.25 dB) | 0.112 dB | 0.153 dB | 0.183 dB |
| drc, lvs, pex | pass | | |
| planted layout fault caught by lvs | yes | | |

The core measures 34,358 um2 (signoff run of at.toml). The 8 and 4 dB
bypasses (468 and 403 um) and the pads' L 0.6 um arms take most of it
(design notes 1.42).

## 4. Set-up

Two commands do all the set-up from a clone. The main job builds the netlists,
the drawn core and the decoder, and runs the chain's benches at the typical
corner, printing the results table. Most of its time is the main_walk
transient, which took 11 minutes at tt in the last CI run:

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
PYTHON_EXE), OpenVAF, OpenROAD with Yosys and the stock OpenROAD flow under
FLOW_HOME, and the IHP SG13G2 PDK under PDK_ROOT. Longer records are make
targets outside CI: `make model-records`, `make power-sweep`, `make
crossings`, and `make plots` for the datasheet's plots. `make line-design`
runs the ABCD design script of the delay line (about 14 minutes on one core)
and writes spice/dl.spice, which it generates. Python packages (numpy,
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
| model/ | Verilog-A models of the delay cell, varactor unit and attenuator cells, compiled by OpenVAF (`make model`) |
| rtl/, tb/ | decoder, its d_cosim wrapper, its self-checking testbench, the level shifter check and the reset test |
| flow/ | script, settings and constraints of the decoder's run through the stock OpenROAD flow |
| signoff/ | sign-off configurations (aligner.toml, and at.toml for the drawn core), locked limits copy, pending list, and the configurations used outside CI (crossings, records) |
| doc/ | datasheet, design review, design notes (with the crossings table), plots and their script, and the generated records of runs too long for CI (doc/records) |
