# IndRailSense

IndRailSense is a current-mode instrumentation amplifier hard macro for per-rail current telemetry, built with SKY130 1.8 V devices. It is specified to amplify the drop across a core-rail shunt by +20 V/V with at least 5 MHz of bandwidth into the 2 pF sampling capacitor of the following ADC, over any input common mode from 0.2 V to VDD - 0.2 V. The results below show which of these rows the present design meets. A serial test register lets the production tester short the inputs, inject a known step, route an X node to the analog test bus or power the macro down.

Two rail-to-rail CCII+ conveyors copy INP and INN onto their X nodes, so the differential input flows through R2 as a current. Each conveyor drives X from a class-AB pair, MOP from a follower and MON through a quasi-floating gate, inside a Miller loop whose capacitor returns to the R2 midpoint. Class-AB mirrors copy the X current to the Z nodes, where R1 returns it to VREF. The input stage (both conveyors, R1 and R2) is drawn, and every row simulates its extracted netlist. A DDCC forces the difference of the Z voltages across R3 and delivers the same current into the virtual ground of a two-stage Miller amplifier, whose feedback resistor R4 sets the output. The gain is the ratio of resistor unit counts, 2·R1/R2 · R4/R3 = 5 · 4.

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

The table is spec/table.md of the CI run (`.ci/run` on a clean clone of commit 270ea3c, 2026-12-25). Every figure comes from the schematic, because no block is drawn yet. Rows that are missed or not measured stand in `signoff/pending` with their reasons, so the verdict of that run is SIGNOFF OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, full scale, untrimmed, at every common mode from 0.2 V to VDD-0.2 V; input stage extracted | at least 19.7, at most 20.3 | 20.44 | V/V | ff_hot | 19.706 | 20.44 | missed on the schematic |
| -3 dB bandwidth into 2 pF at 0.2 V, 0.9 V and VDD-0.2 V common mode; input stage extracted | at least 5 | 4.3258 | MHz | ss_cold | 4.3258 | 31.802 | missed on the schematic |
| Settling to 1% after a 20 mV input step at 0.9 V common mode, whole circuit | at most 250 | 138.42 | ns | ss_cold | 88.38 | 138.42 | met on the schematic |
| DC CMRR over 0.2 V to VDD-0.2 V, worst of the mismatch run | at least 50 | 49.905 | dB | tt sample 12 | 49.905 | 80.143 | missed on the schematic |
| Input offset at 0.9 V common mode, untrimmed, worst of the mismatch run | at least -6, at most 6 | -3.1139 | mV | tt sample 14 | -3.1139 | 2.5935 | met on the schematic |
| Shorted-input readback minus the input offset, worst of the mismatch run | at least -0.3, at most 0.3 | 8.5246e-09 | mV | tt sample 15 | -8.127e-09 | 8.5246e-09 | met on the schematic |
| Gain read from the injected step against the normal-mode gain | at least -0.5, at most 0.5 | -0.026179 | % | ff_hot | -0.026179 | -0.019629 | met on the schematic |
| Supply current in normal mode, from a transient | at most 1.6 | 0.68861 | mA | tt | 0.68861 | 0.68861 | met on the schematic |
| Gain of the whole circuit after power-up and a register write, typical corner | at least 19.7, at most 20.3 | 19.904 | V/V | tt | 19.904 | 19.904 | met on the schematic |
| Gain of the whole circuit after power-up and a register write, every corner | at least 19.7, at most 20.3 | 19.836 | V/V | ss_cold | 19.836 | 19.983 | met on the schematic |
| Phase margin of each conveyor's X loop | at least 45 | 46.399 | deg | ff_hot | 46.399 | 82.379 | met on the schematic |
| Phase margin of the DDCC X loop | at least 45 | 52.294 | deg | ff_hot | 52.294 | 59.084 | met on the schematic |
| Phase margin of the output amplifier loop with its feedback network and 2 pF | at least 45 | 50.472 | deg | ff_hot | 50.472 | 58.038 | met on the schematic |
| Time for the bias current to settle within 5% after the supply ramp ends, and after power-down is released | at most 10 | 2.445 | us | ss_cold tramp=0.001 | 0 | 2.445 | met on the schematic |
| Model bandwidth against the transistors' at the same corner | at least -10, at most 10 |  | % |  |  |  | not measured |
| Failures of the self-checking register bench | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| DC CMRR over the full range, worst of the mismatch run | at least 60 | 49.905 | dB | tt sample 12 | 49.905 | 80.143 | missed on the schematic (stretch) |
| Input-referred noise from 1 kHz to 5 MHz, rms, estimated from .noise | at most 100 | 101.82 | uV | ss_hot | 82.253 | 101.82 | missed on the schematic (stretch) |
| Gain at every common mode over the mismatch run, resistor ratios included | at least 19.7, at most 20.3 | 19.372 | V/V | tt sample 7 | 19.372 | 20.403 | missed on the schematic |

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

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure against the specification's rows), ngspice, Yosys with read_slang, Magic and Netgen (which signoff runs for the drawn input stage), GNU make and Python 3 with the packages in `requirements.txt` (the klayout module draws the layout). The SKY130 kit is read from `$PDK_ROOT`. Only a final line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

`make` synthesises the test register into sky130_fd_sc_hd cells, writes it out as a SPICE subcircuit, and runs the top bench (the whole macro on transistors with its register) at the typical corner. `make gds` draws the input stage into build/gds with `layout/input_stage.py`. `make test` runs the CI check: it builds both, then `signoff run` on each configuration in `signoff/`, the tests of the measurement scripts and of the netlist writer, and a listing of the open items in `signoff/pending`. `.ci/run` installs what the check needs and then calls `make test`. `make design` runs the design benches of `benches/design.toml` at the four corners, and `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges and rewrites `doc/crossings.rst`; neither is part of CI.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the core and the top |
| layout/ | the klayout.db script that draws the input stage |
| rtl/ | the test register and its synthesis script |
| benches/ | ngspice benches of the sign-off rows with their shared harness, design benches in benches/design, and the configurations of `make design` and `make crossings` |
| tools/ | the measurement scripts of the benches and the writer of the register netlist |
| signoff/ | the models configuration, the input stage's analog configuration, the copy of the locked rows, and the open items |
| tests/ | tests of the scripts, and the planted faults in tests/faults |
| doc/ | design notes, the design review table, the crossing runs and the layout picture |
