# incdelay-aligner

incdelay-aligner is a trimmed hard macro on IHP SG13G2 that aligns the main
and peaking branches of an integrated Doherty transmitter from 1 to 3 GHz. A
four-cell varactor delay line (17 codes, at least 60 ps of range) is placed in
cascade with a five-cell 0.5 dB step attenuator (32 states), differential at
100 ohm, ahead of the PA drivers. Level shifters drive the switches from a
SystemVerilog decoder at 1.2 V, and a 3-bit rppd resistor string, hung from a
replica of the varactor nmos, trims the varactors' off level so that range and
step hold over process and temperature.

## 1. Block diagram

```
 VREF ─► [trim: rppd string + replica nmos, tap tree] ── V_CMA ─┐  ┌── V_CMD, V_TRIM
 INP/INN ─► [at: 8, 4 dB pi; 2, 1, 0.5 dB shunt] ─► DC block ─► [dl: 4 pi cells, coil pair
 100 ohm        ▲ at_drv x 5                                       + graded varactor units] ─► OUTP/OUTN
                │                                                  ▲ dl_drv x 16
          [ls x 24: VDDL to VDD]  ◄──  [ctrl: decoder]  ◄── CLK UPD RST_N DCODE ACODE TCODE
```

## 2. State of the design

The attenuator (cells at_pi8, at_pi4, at_sh2, at_sh1, at_sh05 with at_drv),
the level shifter ls, the trim string with tsel_drv, and the decoder RTL with
its self-checking testbench and its d_cosim netlist exist. The d_cosim netlist
was run once at tt in benches/ctrl_smoke.sp (reset, one load). The delay line,
the Verilog-A model and the layout are not built yet, so the chain
benches (benches/chain_sp.py, main.py, chain_p1db.py, chain_power.sp,
dl_mismatch.py) are written but have no circuit to run. Every row that is
not met, and every part not built, stands in signoff/pending with its reason.

## 3. Results

The table below holds every figure measured so far. Each comes from
`signoff run signoff/aligner.toml`, bench atten_sp, on the schematic (no
layout is drawn yet).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | View |
|---|---|---|---|---|---|---|
| attenuator RMS step error, 1 to 3 GHz | at most 0.25 dB | 0.169 | 0.252 | 0.238 | 0.342 | schematic |
| attenuator phase variation, 2 GHz (stretch) | at most 4 deg | 5.15 | 4.93 | 4.99 | 5.31 | schematic |
| attenuator reference loss, 2 GHz (budget 1.2 dB) | | 1.77 | | | | schematic |

The delay range, step, S11, chain loss, P1dB, static power and main-function
rows are not measured, because the delay line is not built.

## 4. Set-up

Two commands do all the set-up from a clone. The main job builds the netlists
and runs the chain's benches at the typical corner, printing the results table:

    make main

The test command builds everything from source, runs the unit tests of the
measurement code, and runs the sign-off on every configuration in signoff/.
It is the command that .ci/run calls:

    make test

Until the delay line is built, `make main` runs the attenuator bench alone,
because the chain benches have no circuit to run.

The project needs the sign-off tool `signoff`, which is installed on the
machine (`signoff help`). Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. It also needs xschem, ngspice 45 with its shared library,
Icarus Verilog and the IHP SG13G2 PDK under PDK_ROOT. Python packages (numpy,
scipy, scikit-rf, pytest, matplotlib) are installed into .venv from PyPI.

## 5. Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | hand-written levels above the leaf cells (at, trim_top, chain) |
| benches/ | ngspice decks and the Python command benches |
| python/aligner/ | measurement code: Touchstone, group delay, step error, P1dB, trim procedure, worst-case pick |
| tests/ | unit tests of the measurement code, with their cases in tests/cases |
| rtl/, tb/ | decoder, its d_cosim wrapper, and its self-checking testbench |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| doc/ | design review and design notes |
