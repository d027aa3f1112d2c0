# IndRailSense

IndRailSense is a current-mode instrumentation amplifier hard macro for per-rail current telemetry, built with SKY130 1.8 V devices. It is specified to amplify the drop across a core-rail shunt by +20 V/V with at least 5 MHz of bandwidth into the 2 pF sampling capacitor of the following ADC, over any input common mode from 0.2 V to VDD - 0.2 V. The results below show which of these rows the present design meets. A serial test register lets the production tester short the inputs, inject a known step, route an X node to the analog test bus or power the macro down.

Two rail-to-rail CCII+ conveyors copy INP and INN onto their X nodes, so the differential input flows through R2 as a current. Each conveyor drives X from a cascoded class-AB pair, MOP from a follower and MON through a DC-coupled translinear control that holds the product of the two currents, inside a Miller loop whose capacitor returns to the R2 midpoint. Cascoded copies, whose drains are held at the output devices' drains, copy the X current to the Z nodes, where R1 returns it to VREF. The input stage is drawn as two leaf cells, the conveyor and the R1/R2 network, with each conveyor's X force and X sense as separate pins joined on R2's terminal, and every row simulates the extracted leaves. A DDCC forces the difference of the Z voltages across R3 and delivers the same current into the virtual ground of a two-stage Miller amplifier, whose feedback resistor R4 sets the output. The gain is the ratio of resistor unit counts, 2·R1/R2 · R4/R3 = 5 · 4.

```
            test_matrix                     input_stage
 INP ─50Ω─[normal]─┬─ Y  conveyor P ─ Z_P ──┬─ R1 ─ VREF
 VCM ─────[short]──┤     X_P ─┐             └──────────── Y2 ┐
 divider ─[inject]─┘          R2                              │  ddcc          opamp
 INN ─50Ω─[normal]─┬─ Y  conveyor N ─ Z_N ──┬─ R1 ─ VREF      │  X ─ R3 ─ VREF
 (same switches)   │     X_N ─┘             └──────────── Y1 ┤  Z ──┬── (-)  ┌─ R4 ∥ C4 ─┐
                                                     VREF ─ Y3 ┘       VREF ─ (+)  OUT ──┴── 2 pF
 X_P / X_N ─[atb]─ ATB        bias: beta multiplier, start-up, power-down, bias-good
 SCLK SDI LOAD RESET_N ─ test_control ─ switch enables, PD ─ SDO
```

## Results

The table is spec/table.md of the CI run (`.ci/run` on a clean clone of commit 1bc671f with an empty HOME and a copy of the shared folder beside it, 2026-12-27, 78 minutes), whose circuit is that of commit eee9177, with the source of each figure put in its status in place of signoff's own wording, which reads 'on the schematic' for every row whose bench also holds blocks that are not drawn. Every analog row simulates the input stage's two drawn leaves, the conveyor and the R1/R2 network, from their extracted netlists (capacitance only) and the other blocks from their schematics, and the whole-circuit benches (top, matrix) simulate the register as routed by the OpenROAD flow. In the same run `signoff/conveyor.toml`, `signoff/input_network.toml` and `signoff/input_stage.toml` ended SIGNOFF PASS (no DRC error, LVS matches, the conveyor's Z/X current gain 0.9956 to 0.9984, 2·R1/R2 of 5.000 and G1 of 4.955 to 4.978 on the extracted leaves, and the planted layout fault network_wire caught by LVS). The three planted faults of the models configuration were caught: divider_tap by inject_gain (-39.2%), ddcc_miller by bandwidth (3.15 MHz at ss_cold) and atb_code_11 by logic_bench (7856 failures). The specification holds the DC CMRR on the schematic, where the worst of 30 samples at tt reads 51.5 dB (sample 21, `signoff sim signoff/indrailsense.toml cmrr --corner tt --schematic --samples 30` on commit 67eba55, all blocks from their schematics, before the output sink had its own bias leg, and not run again since); the table's 53.9 dB comes from the extracted leaves and reads the same on both circuits. The offset row holds every sample within 6 mV, but the project's own row offset_spread, the mean ± 3 sigma of the same samples, reaches -6.12 mV. The stability bench reads every loop with OUT near 0.2 V, VREF and 1.6 V at 0.2 V, 0.9 V and VDD - 0.2 V of common mode, opens each conveyor on its own side at full scale, and takes the least margin over every unity-gain crossing. The rows that are missed stand in `signoff/pending` with their reasons and recorded attempts, so the verdict of the models configuration is SIGNOFF OPEN. The datasheet, `doc/datasheet.rst`, gives every row with its corner, from `signoff run signoff/indrailsense.toml` on commit eee9177, whose table is the same as this one in every row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, full scale, untrimmed, at every common mode from 0.2 V to VDD-0.2 V; input stage extracted | at least 19.7, at most 20.3 | 20.232 | V/V | ff_hot | 19.851 | 20.232 | met (extracted conveyor and network leaves, other blocks schematic) |
| -3 dB bandwidth into 2 pF at 0.2 V, 0.9 V and VDD-0.2 V common mode, with OUT near 0.2 V, VREF and 1.6 V; input stage extracted | at least 5 | 5.3498 | MHz | ss_cold | 5.3498 | 19.123 | met (extracted conveyor and network leaves, other blocks schematic) |
| Settling to 1% after a 20 mV input step at 0.9 V common mode, whole circuit | at most 250 | 166.66 | ns | ss_cold | 79.66 | 166.66 | met (extracted conveyor and network leaves, other blocks schematic) |
| DC CMRR over 0.2 V to VDD-0.2 V, worst of the mismatch run | at least 50 | 53.936 | dB | tt sample 25 | 53.936 | 86.263 | met (extracted conveyor and network leaves, other blocks schematic) |
| Input offset at 0.9 V common mode, untrimmed, worst of the mismatch run | at least -6, at most 6 | -4.3617 | mV | tt sample 19 | -4.3617 | 2.9952 | met (extracted conveyor and network leaves, other blocks schematic) |
| Shorted-input readback minus the input offset, worst of the mismatch run | at least -0.3, at most 0.3 | 0.006046 | mV | tt sample 4 | -0.0057044 | 0.006046 | met (extracted conveyor and network leaves, other blocks schematic) |
| Gain read from the injected step against the normal-mode gain | at least -0.5, at most 0.5 | -0.062353 | % | ff_hot | -0.062353 | -0.044618 | met (extracted conveyor and network leaves, other blocks schematic) |
| Supply current in normal mode, from a transient | at most 1.6 | 1.2869 | mA | tt | 1.2869 | 1.2869 | met (extracted conveyor and network leaves, other blocks schematic) |
| Gain of the whole circuit after power-up and a register write, typical corner | at least 19.7, at most 20.3 | 20.044 | V/V | tt | 20.044 | 20.044 | met (extracted conveyor and network leaves, other blocks schematic) |
| Gain of the whole circuit after power-up and a register write, every corner | at least 19.7, at most 20.3 | 20.065 | V/V | ss_cold | 19.982 | 20.065 | met (extracted conveyor and network leaves, other blocks schematic) |
| Phase margin of each conveyor's X loop, at every common mode, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing | at least 45 | 46.841 | deg | ff_hot | 46.841 | 87.742 | met (extracted conveyor and network leaves, other blocks schematic) |
| Phase margin of the DDCC X loop, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing | at least 45 | 58.219 | deg | ff_hot | 58.219 | 67.581 | met (extracted conveyor and network leaves, other blocks schematic) |
| Phase margin of the output amplifier loop with its feedback network and 2 pF, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing | at least 45 | 62.952 | deg | ff_cold | 62.952 | 77.395 | met (extracted conveyor and network leaves, other blocks schematic) |
| Time for the bias current to settle within 5% after the supply ramp ends, and after power-down is released | at most 10 | 3.49 | us | ss_cold tramp=1e-06 | 0 | 3.49 | met (extracted conveyor and network leaves, other blocks schematic) |
| Model bandwidth against the transistors' at the same corner | at least -10, at most 10 | -1.6796 | % | ff_cold | -1.6796 | -0.9562 | met (model against the core with its extracted leaves) |
| Failures of the self-checking register bench | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and synthesised netlist in Icarus) |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met (RTL and synthesised netlist in Icarus) |
| Routing violations after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met (routed register, OpenROAD flow and OpenSTA) |
| Worst setup slack at the slow corner with a 5% derate | at least 0 | 11.988 | ns | tt | 11.988 | 11.988 | met (routed register, OpenROAD flow and OpenSTA) |
| Worst hold slack at the fast corner with a 5% derate | at least 0 | 0.186 | ns | tt | 0.186 | 0.186 | met (routed register, OpenROAD flow and OpenSTA) |
| DC CMRR over the full range, worst of the mismatch run | at least 60 | 53.936 | dB | tt sample 25 | 53.936 | 86.263 | missed (extracted conveyor and network leaves, other blocks schematic) (stretch) |
| Input-referred noise from 1 kHz to 5 MHz, rms, estimated from .noise | at most 100 | 146.08 | uV | ss_hot | 97.79 | 146.08 | missed (extracted conveyor and network leaves, other blocks schematic) (stretch) |
| Gain at every common mode over the mismatch run, resistor ratios included | at least 19.7, at most 20.3 | 20.381 | V/V | tt sample 6 | 19.626 | 20.381 | missed (extracted conveyor and network leaves, other blocks schematic) |
| Input offset at 0.9 V common mode, mean plus and minus three sigma of the mismatch run | at least -6, at most 6 | -6.1193 | mV | tt, 3sigma of 30 samples | -6.1193 | 6.0052 | missed (extracted conveyor and network leaves, other blocks schematic) |
| Small-signal CMRR at 0.9 V common mode and 1 kHz, worst of the mismatch run | at least 50 | 59.106 | dB | tt sample 4 | 59.106 | 93.362 | met (extracted conveyor and network leaves, other blocks schematic) |
| Time from one test switch opening to the next one closing, at every write, ATB change and reset, with the routed register | at least 0 | 3.219 | ns | ff_cold | 3.219 | 31.041 | met (extracted conveyor and network leaves, other blocks schematic) |
| Overshoot of OUT after each 20 mV input step at 0.9 V common mode, percent of the step, whole circuit | at most 20 | 0.01 | % | ff_cold | 0 | 0.01 | met (extracted conveyor and network leaves, other blocks schematic) |
| Settling to 1% after full-scale steps (-35 mV to +35 mV and back) at 0.35 V and 1.4 V common mode, each level held 3 us | at most 250 | 173.08 | ns | ss_cold | 73.89 | 173.08 | met (extracted conveyor and network leaves, other blocks schematic) |
| Core supply current in power-down, averaged from 23 us to 28 us after the power-down edge | at most 1 | 0.0037325 | uA | tt | 0.0037325 | 0.0037325 | met (extracted conveyor and network leaves, other blocks schematic) |
| Core supply current in power-down at every corner, averaged from 23 us to 28 us after the power-down edge | at most 1 | 0.018004 | uA | ff_hot | 0.0037325 | 0.018004 | met (extracted conveyor and network leaves, other blocks schematic) (stretch) |
| OUT in power-down, from full scale, averaged from 23 us to 28 us after the power-down edge | at least -50, at most 50 | -0.0060736 | mV | ss_hot | -0.0060736 | -0.002281 | met (extracted conveyor and network leaves, other blocks schematic) |
| Peak OUT error after 100 mV common-mode steps in 10 ns at 0.9 V and 17.5 mV, and after a droop with a load step | at most 70 | 117.77 | mV | ff_cold | 29.311 | 117.77 | missed (extracted conveyor and network leaves, other blocks schematic) |
| Time for OUT to return within 1% after each common-mode step and after the droop with a load step | at most 250 | 172.51 | ns | ss_cold | 69.75 | 172.51 | met (extracted conveyor and network leaves, other blocks schematic) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V, 0 C to 100 C junction |
| INP, INN | in | shunt sense, common mode 0.2 V to VDD - 0.2 V, full scale ±35 mV |
| VREF | in | 0.9 V reference, carries the R1 and R3 return currents |
| VCM | in | common mode for the shorted-input mode |
| OUT | out | 0.2 V to 1.6 V into 2 pF |
| ATB | inout | analog test bus |
| SCLK, SDI, LOAD, RESET_N | in | test clock (20 MHz at most), serial data, update strobe, reset |
| SDO | out | last stage of the shift register |

## Test register

The 5-bit word is shifted in on rising SCLK edges with LOAD low, most significant bit first. A rising SCLK edge with LOAD high shifts nothing and opens every input switch, and the falling edge of the same pulse applies the word. RESET_N low clears the register to normal mode, powered up, with ATB off, and must be held low while VDD ramps.

| Bits | Value | Mode |
|---|---|---|
| 4 | 1 | power-down: bias off, input switches open, OUT clamped to VSS |
| 3:2 | 01, 10 | X_P or X_N on ATB (00 and 11 leave ATB off) |
| 1:0 | 00 | normal |
| 1:0 | 01 | both inputs shorted to VCM |
| 1:0 | 10, 11 | divider step of +VREF/45 or -VREF/45 |

The tester reads gain as (V_OUT(+) - V_OUT(-))/(2·VREF/45) and offset as (V_OUT(short) - VREF)/gain, both with ATB off. With ATB on, the tester's 1 Mohm draws current from X, so OUT is not specified, and the ATB pin reads V_X · 1 Mohm / (1 Mohm + R_on + 10 kohm), where 10 kohm is the series resistor that keeps the tester's capacitance off the X loop.

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure against the specification's rows), ngspice, Yosys with read_slang, Magic and Netgen (which signoff runs for the drawn input stage), Icarus Verilog, OpenROAD with OpenSTA and the OpenROAD flow scripts in `$FLOW_HOME`, OpenVAF, GNU make and Python 3 with the packages in `requirements.txt` (the klayout module draws the layout, matplotlib draws the datasheet's plots). The SKY130 kit is read from `$PDK_ROOT`. Only a final line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

`make` synthesises the test register into sky130_fd_sc_hd cells, places and routes it with the kit's stock OpenROAD flow, writes the routed netlist out as a SPICE subcircuit, and runs the top bench (the whole macro on transistors with its register) at the typical corner. `make gds` draws the input stage's two leaf cells, the conveyor and the resistor network, into build/gds with `layout/input_stage.py`, and `make flow` and `make routed` run the register's flow and its SPICE netlist alone. `make test` runs the CI check: it builds all of these, then `signoff run` on each configuration in `signoff/`, the tests of the measurement scripts and of the netlist writer, and a listing of the open items in `signoff/pending`. `.ci/run` installs what the check needs and then calls `make test`. The datasheet is `doc/datasheet.rst` and the behavioural model is described in `doc/model.rst`.

These targets are not part of CI: `make design` runs the design benches of `benches/design.toml` at the five corners, `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges and rewrites `doc/crossings.rst`, `make plots` runs the benches behind the datasheet's curves and redraws them with `tools/plots.py`, and `make record` runs the model's 1.2 ms load-step record with `tools/model_record.py`.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the core and the top |
| layout/ | the klayout.db script that draws the input stage's leaf cells and the stage |
| rtl/ | the test register and its synthesis script |
| benches/ | ngspice benches of the sign-off rows with their shared harness, design benches in benches/design, and the configurations of `make design` and `make crossings` |
| tools/ | the measurement scripts of the benches, the model bench, the writers of the register netlist and of the matrix bench sequence, and the plotting script |
| signoff/ | the models configuration, the analog configurations of the conveyor, the resistor network and the input stage, the copy of the locked rows, and the open items |
| model/ | the Verilog-A model for OpenVAF |
| flow/ | the register's OpenROAD flow script, its configuration, constraints and timing script |
| tests/ | tests of the scripts, the register's Icarus benches in tests/logic, and the planted faults in tests/faults |
| doc/ | datasheet, model description, design notes, the design review table, the crossing runs and the plots |
