# IndRailSense

IndRailSense is a current-mode instrumentation amplifier hard macro for per-rail current telemetry, built with SKY130 1.8 V devices. It amplifies the drop across a core-rail shunt by +20 V/V with at least 5 MHz of bandwidth into the 2 pF sampling capacitor of the following ADC, and accepts any input common mode from 0.2 V to VDD - 0.2 V. A serial test register lets the production tester short the inputs, inject a known step, route an X node to the analog test bus or power the macro down.

Two rail-to-rail CCII+ conveyors copy INP and INN onto their X nodes, so the differential input flows through R2 as a current. Class-AB mirrors copy it to the Z nodes, where R1 returns it to VREF. A DDCC forces the difference of the Z voltages across R3 and delivers the same current into the virtual ground of a two-stage Miller amplifier, whose feedback resistor R4 sets the output. The gain is the ratio of resistor unit counts, 2·R1/R2 · R4/R3 = 5 · 4.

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

RESULTS_TABLE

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

The project needs these tools on PATH: `signoff` (the sign-off command, which judges every figure against the specification's rows), ngspice, Yosys with read_slang, GNU make and Python 3 with the packages in `requirements.txt`. The SKY130 kit is read from `$PDK_ROOT`. Only a final line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Use

`make` synthesises the test register into sky130_fd_sc_hd cells, writes it out as a SPICE subcircuit, and runs the top bench (the whole macro on transistors with its register) at the typical corner. `make test` runs the CI check: `signoff run` on each configuration in `signoff/`, the tests of the measurement scripts and of the netlist writer, and a listing of the open items in `signoff/pending`. `.ci/run` installs what the check needs and then calls `make test`.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the core and the top |
| rtl/ | the test register and its synthesis script |
| benches/ | ngspice benches of the sign-off rows, and design benches in benches/design |
| tools/ | the measurement scripts of the benches and the writer of the register netlist |
| signoff/ | the sign-off configuration, the copy of the locked rows, and the open items |
| doc/ | design notes and the design review table |
