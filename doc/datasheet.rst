IndRailSense datasheet
======================

IndRailSense is a current-mode instrumentation amplifier hard macro for per-rail current telemetry, built with SKY130 1.8 V devices. It amplifies the drop across a core-rail shunt by +20 V/V into the 2 pF sampling capacitor of the following ADC, with at least 5 MHz of bandwidth, over an input common mode from 0.2 V to VDD - 0.2 V. Two rail-to-rail CCII+ conveyors copy INP and INN onto their X nodes, so the differential input flows through R2 as a current. Class-AB mirrors copy that current to the Z nodes, where R1 returns it to VREF. A DDCC forces the difference of the two Z voltages across R3 and delivers the same current into the virtual ground of a two-stage Miller amplifier, whose feedback resistor R4 sets OUT. The gain is a ratio of res_high_po unit counts, 2·R1/R2 · R4/R3 = 5 · 4, and OUT rises when INP is above INN. A serial test register lets the production tester short the inputs, inject a known step, route an X node to the analog test bus (ATB) or power the macro down.

Every figure below names the run that made it and says whether it comes from the extracted layout, the schematic or the model. In the sign-off configuration (``signoff/indrailsense.toml``) the input stage's two drawn leaves, the conveyor and the R1/R2 network, are simulated from their extracted netlists (capacitance only) and every other block from its schematic with junction areas and estimated wire loads. The design benches (``benches/design.toml``) simulate every block from its schematic. The electrical characteristics, the supply current, power-down, the area of the input stage and the model figures come from runs of the present circuit, with its class-AB conveyor. The sections on wake-up, the test modes, the test bus, switch leakage, noise, CMRR against frequency, headroom and the typical curves give runs of the previous conveyor (quasi-floating MON gate, commit c044d17 and earlier), each named where it is given, and were not run again on the present one, except the supply current across the mode changes and the wake-up, which the modes bench gives at tt on the present circuit, and the output sink's headroom row.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 V to 1.9 V, junction temperature 0 C to 100 C
   * - INP, INN
     - in
     - shunt sense, common mode 0.2 V to VDD - 0.2 V, full scale ±35 mV differential
   * - VREF
     - in
     - 0.9 V reference from a source of 10 ohm or less, carries the R1 and R3 return currents (at most 30 uA)
   * - VCM
     - in
     - common mode applied to both conveyor inputs in the shorted-input mode
   * - OUT
     - out
     - 0.2 V to 1.6 V into 2 pF, VREF + 20·(V_INP - V_INN)
   * - ATB
     - inout
     - analog test bus, for a tester load of 10 pF and 1 Mohm
   * - SCLK, SDI, LOAD, RESET_N
     - in
     - test clock (20 MHz at most), serial data, update strobe, asynchronous reset (active low)
   * - SDO
     - out
     - last stage of the shift register, for a chain check

Normal operation
----------------

RESET_N must be held low while VDD ramps. Reset leaves the register in normal mode, powered up, with ATB off, so no register write is needed before use. The bias starts on its own once the supply is up, and an internal bias-good signal holds OUT clamped to VSS until every loop has settled. OUT is then VREF + 20·(V_INP - V_INN) and may be sampled.

The macro draws about 1.29 mA from VDD at 1.8 V and tt (1.2869 mA in the top bench of the ``signoff run`` of commit eee9177, extracted conveyor and network). The return currents of R1 and R3 flow in VREF, so the reference must hold its level against up to 30 uA. There is no DC servo and no trim. The tester can read the untrimmed offset and the gain through the shorted and injected modes below.

Wake-up
~~~~~~~

.. list-table:: Wake-up times
   :header-rows: 1
   :widths: 44 16 20 20

   * - Event
     - Figure
     - Where
     - Run
   * - Bias current within 5% after the supply ramp ends, or after power-down is released (startup bench, ramps of 1 us and 1 ms)
     - 3.49 us worst, limit 10 us
     - ss_cold, 1 us ramp
     - ``signoff run`` of commit eee9177, extracted conveyor and network
   * - Clamp release (bias-good) after the supply ramp and after power-down
     - 1.60 us to 3.16 us after the ramp, 1.77 us to 3.32 us after power-down (2.36 us and 2.52 us at tt)
     - ss_cold worst, ff_hot least
     - design bench bias_release, commit 1e4aea5, schematic
   * - OUT within 1% of its final value after the supply ramp and after power-down
     - 1.68 us to 3.32 us after the ramp, 1.85 us to 3.49 us after power-down (2.49 us and 2.65 us at tt)
     - ss_cold worst, ff_hot least
     - design bench bias_release, commit 1e4aea5, schematic

Until bias-good rises, OUT is held at VSS. When the clamp opens after power-down, OUT overshoots to 1.53 V at tt and up to 1.79 V at ff_hot, and stays above 1.3 V for 21 ns to 37 ns before it settles to 1.25 V (design bench ``modes`` at every corner on commit 1e4aea5, schematic, peaks printed as ``out_wake_peak`` and durations read from its ``modes.txt`` record). The ADC must not take a reading before the OUT wake-up time above has passed.

Test register and modes
-----------------------

The 5-bit word is shifted in on rising SCLK edges with LOAD low, most significant bit first, and SDO follows the last stage. A rising SCLK edge with LOAD high shifts nothing and opens every input switch, and the falling edge of the same pulse applies the word, so one strobe pulse completes a write with half a clock period of break. Every change of switches breaks before it makes, including one forced by RESET_N.

The register is placed and routed by the kit's stock OpenROAD flow with a 20 MHz test clock, so SCLK reaches the flip-flops through a clock tree. The register breaks only the input enables. An ATB change (01 to 10) and a RESET_N from a test mode swap two enables on one edge, and there the switch drivers make the break, at least 4.04 ns at ff_hot (matrix bench, below). A write between two input modes breaks for about 30 ns at 20 MHz.

.. list-table:: Register word
   :header-rows: 1
   :widths: 12 12 76

   * - Bits
     - Value
     - Mode
   * - 1:0
     - 00
     - normal: INP and INN drive the conveyors
   * - 1:0
     - 01
     - shorted: both conveyor inputs are tied to VCM
   * - 1:0
     - 10, 11
     - injected step: the conveyor inputs are fed from VREF and a divider tap, a differential step of +VREF/45 or -VREF/45
   * - 3:2
     - 01, 10
     - X_P or X_N on ATB (00 and 11 leave ATB off)
   * - 4
     - 1
     - power-down: bias off, input switches open, OUT clamped to VSS

Shorted and injected modes
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tester reads the gain as (V_OUT(+) - V_OUT(-))/(2·VREF/45) and the offset as (V_OUT(short) - VREF)/gain, both with ATB off. The divider is a string of equal res_high_po units with an exact ratio of 1/45 by unit count. It draws current from VREF only in the two injected modes, 7.90 uA at tt and 6.68 uA to 8.85 uA over the corners, and its tap is within -0.037% to -0.054% of VREF/45 (design bench ``test_matrix_step`` at every corner on commit c792bb6, schematic). The gain read from the step differs from the normal-mode gain by -0.062% to -0.045% over the corners, and the shorted readback differs from the offset by 0.005 mV at most (rows below).

The conveyors recover slowly from a large differential step. MON's quasi-floating gate relaxes with a time constant of about 3 us, so OUT drifts for microseconds after each mode change. In the record of the design bench ``modes`` at tt on commit 9d296b3 (schematic conveyors, read in the design notes, section Every mode in turn), OUT was, against its value 4 us after the change, 1.23% short of a 0.4 V step at 250 ns, 0.83% at 1 us and 0.18% at 3 us, and the 0.8 V step between the two injected modes 1.41%, 0.95% and 0.21% off. The netlists have changed only in comments since that commit, and the run of the same bench at tt on commit 1e4aea5 reads the same mode levels. The tester must therefore wait 5 us after a mode change before a reading that must be within 0.2%. This drift is an open item (conveyor_slow_tail in ``signoff/pending``) and waits for a conveyor with more DC gain at its summing node.

The same design bench, run at every corner on commit 1e4aea5 (schematic), holds each mode for 4 us at 0.9 V common mode and 17.5 mV of differential input, and reads OUT over the last microsecond of each mode. The gain from the two injected modes below is (V_OUT(+) - V_OUT(-))/(2·VREF/45), read 4 us after each change, so it includes the drift above.

.. list-table:: OUT in each mode (V), design bench modes
   :header-rows: 1
   :widths: 14 12 12 12 12 14 12 12

   * - Corner
     - normal
     - shorted
     - inject +
     - inject -
     - gain from the steps (V/V)
     - Core VDD powered (mA)
     - Core VDD in power-down, 7 us after the edge (nA)
   * - tt
     - 1.2525
     - 0.9034
     - 1.3002
     - 0.5053
     - 19.87
     - 0.956 to 0.969
     - 3.9
   * - ss_cold
     - 1.2522
     - 0.9053
     - 1.2990
     - 0.5093
     - 19.74
     - 0.731 to 0.766
     - 4.9
   * - ss_hot
     - 1.2529
     - 0.9048
     - 1.3002
     - 0.5073
     - 19.82
     - 0.965 to 1.032
     - 6.7
   * - ff_hot
     - 1.2537
     - 0.9032
     - 1.3021
     - 0.5037
     - 19.96
     - 1.472 to 1.485
     - 7.3

The core supply current of this bench is averaged over the last microsecond of each mode, 4 us after the change. At ss_cold and ss_hot the highest figure is the one after the wake-up (4.8% and 6.9% above normal mode), because MON's quasi-floating gate recovers from VSS slowly.

The supply current is not steady across a mode change. In the design bench ``modes`` at tt (``signoff sim benches/design.toml modes --corner tt --schematic`` on the circuit of commit eee9177), each change between the powered modes draws a peak of 1.59 mA to 1.75 mA, and the power-down edge 2.11 mA. At the wake-up from power-down the core draws up to 7.1 mA, 0.26 us after the release and above 4 mA for about 22 ns, then carries a ringing of up to 0.8 mA peak to peak that dies out within about 0.4 us, and stays above 1.6 mA for 0.38 us in all while the loops and their capacitors charge. OUT is clamped to VSS all the while. The supply of the macro must hold its level against this inrush, which is far above the 1.6 mA of the normal-mode row. The other corners were not run on the present circuit.

Analog test bus
~~~~~~~~~~~~~~~

With bits 3:2 at 01 or 10, X_P or X_N is connected to ATB through a transmission gate (lvt NMOS 7/0.35 beside a PMOS 10/0.15) and a 10 kohm res_high_po series resistor, which keeps the tester's capacitance off the X loop. The tester's 1 Mohm then draws current from X, so OUT is not specified with ATB on, and ATB reads

    V_ATB = V_X · 1 Mohm / (1 Mohm + R_on + R_S)

where R_on is the switch and R_S the series resistor. Both were measured by the design bench ``atb`` (``signoff sim benches/design.toml atb`` at every corner on commit 1e4aea5, schematic), with X at 0.2 V, 0.9 V and VDD - 0.2 V and zero differential input.

.. list-table:: ATB reading
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - R_on (kohm)
     - R_on + R_S (kohm)
     - V_ATB/V_X - 1 (%)
     - X range (V)
   * - tt
     - 0.22 to 0.74
     - 10.34 to 10.86
     - -1.02 to -1.07
     - 0.20 to 1.60
   * - ss_cold
     - 0.22 to 1.79
     - 11.56 to 13.12
     - -1.14 to -1.30
     - 0.20 to 1.50
   * - ss_hot
     - 0.33 to 1.25
     - 12.30 to 13.22
     - -1.21 to -1.30
     - 0.20 to 1.50
   * - ff_hot
     - 0.26 to 0.46
     - 9.29 to 9.50
     - -0.92 to -0.94
     - 0.20 to 1.70

R_on is largest near 0.9 V, where neither device of the gate is far above threshold. The reading is about 1% low at every corner, mostly because of R_S, whose value follows the resistor corner.

Power-down
~~~~~~~~~~

In power-down every bias node and output gate is pulled to its off rail, every input switch opens and OUT is clamped to VSS. The VDD currents below are the analog core's alone. They leave out the test register, which shares the VDD pin, stays powered in power-down and draws far more than the core at the slow corners. Each power-down figure is the average from 23 us to 28 us after the power-down edge, and the last column is the average from 0.5 us to 50 ns before the edge. The figures come from the powerdown bench of the CI run of commit 1bc671f (``.ci/run`` on a clean clone, extracted conveyor and network, other blocks schematic). Positive VREF current flows into the macro.

.. list-table:: Power-down
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Core VDD (nA)
     - VREF (nA)
     - OUT (uV)
     - Core VDD before power-down (mA)
   * - tt
     - 3.73
     - -0.08
     - -3.31
     - 1.282
   * - ss_cold
     - 5.00
     - -0.05
     - -3.18
     - 0.977
   * - ss_hot
     - 11.35
     - -0.11
     - -6.07
     - 1.289
   * - ff_cold
     - 3.74
     - -0.28
     - -2.28
     - 1.493
   * - ff_hot
     - 18.00
     - 0.33
     - -4.43
     - 1.985

The core VDD figures are those of the rows powerdown_current and powerdown_current_corners, and OUT is that of the row powerdown_output. The VREF current is printed by the bench as ``iref_pd_ua`` and has no row. On the previous conveyor the same bench read 2.1 nA to 6.8 nA of core VDD current (commit 1e4aea5). Which devices carry the present leakage was not read.

Input switch leakage
~~~~~~~~~~~~~~~~~~~~

In the shorted, injected and power-down modes the normal input switch is open, and its off leakage is the only current into INP and INN. The design bench ``switch_leakage`` (``signoff sim benches/design.toml switch_leakage`` at every corner on commit 1e4aea5, schematic) reads the INP current with INP at 0.2 V, 0.9 V and VDD - 0.2 V.

.. list-table:: INP current with the normal switch open, ff_hot
   :header-rows: 1
   :widths: 28 24 24 24

   * - Mode
     - INP at 0.2 V
     - INP at 0.9 V
     - INP at 1.7 V
   * - shorted (conveyor input at VCM = 0.9 V)
     - -4.9 pA
     - 1.7 pA
     - 3.18 nA
   * - power-down (conveyor input floating)
     - 4.2 pA
     - 9.2 pA
     - 0.16 nA

Positive currents flow into the pin. The worst case is the shorted mode at the top of the range, where the open switch holds 0.8 V at 100 C. At tt, ss_cold and ss_hot every figure is under 22 pA.

Electrical characteristics
--------------------------

The rows below are the specification's, with the project's own rows, from ``signoff run signoff/indrailsense.toml`` on commit eee9177 (2026-12-26), which simulated the input stage's extracted leaves and the other blocks from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C), ss_hot (1.7 V, 100 C), ff_cold (1.9 V, 0 C) and ff_hot (1.9 V, 100 C), with resistors and capacitors high at the slow corners and low at the fast ones. Mismatch rows use 30 samples with fixed seeds at tt. Rows that are missed stand in ``signoff/pending`` with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 40 16 20 12 12

   * - Row
     - Limit
     - Worst (least to greatest)
     - Where
     - Status
   * - Gain, full scale, untrimmed, at every common mode from 0.2 V to VDD-0.2 V; input stage extracted
     - at least 19.7, at most 20.3 V/V
     - 20.232 V/V (19.851 to 20.232)
     - ff_hot
     - met
   * - -3 dB bandwidth into 2 pF at 0.2 V, 0.9 V and VDD-0.2 V common mode, with OUT near 0.2 V, VREF and 1.6 V; input stage extracted
     - at least 5 MHz
     - 5.3498 MHz (5.3498 to 19.123)
     - ss_cold
     - met
   * - Settling to 1% after a 20 mV input step at 0.9 V common mode, whole circuit
     - at most 250 ns
     - 166.66 ns (79.66 to 166.66)
     - ss_cold
     - met
   * - DC CMRR over 0.2 V to VDD-0.2 V, worst of the mismatch run
     - at least 50 dB
     - 53.936 dB (53.936 to 86.263)
     - tt sample 25
     - met
   * - Input offset at 0.9 V common mode, untrimmed, worst of the mismatch run
     - at least -6, at most 6 mV
     - -4.3617 mV (-4.3617 to 2.9952)
     - tt sample 19
     - met
   * - Shorted-input readback minus the input offset, worst of the mismatch run
     - at least -0.3, at most 0.3 mV
     - 0.006046 mV (-0.0057044 to 0.006046)
     - tt sample 4
     - met
   * - Gain read from the injected step against the normal-mode gain
     - at least -0.5, at most 0.5 %
     - -0.062353 % (-0.062353 to -0.044618)
     - ff_hot
     - met
   * - Supply current in normal mode, from a transient
     - at most 1.6 mA
     - 1.2869 mA (1.2869 to 1.2869)
     - tt
     - met
   * - Gain of the whole circuit after power-up and a register write, typical corner
     - at least 19.7, at most 20.3 V/V
     - 20.044 V/V (20.044 to 20.044)
     - tt
     - met
   * - Gain of the whole circuit after power-up and a register write, every corner
     - at least 19.7, at most 20.3 V/V
     - 20.065 V/V (19.982 to 20.065)
     - ss_cold
     - met
   * - Phase margin of each conveyor's X loop, at every common mode, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing
     - at least 45 deg
     - 46.841 deg (46.841 to 87.742)
     - ff_hot
     - met
   * - Phase margin of the DDCC X loop, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing
     - at least 45 deg
     - 58.219 deg (58.219 to 67.581)
     - ff_hot
     - met
   * - Phase margin of the output amplifier loop with its feedback network and 2 pF, with OUT near 0.2 V, VREF and 1.6 V, least over every unity-gain crossing
     - at least 45 deg
     - 62.952 deg (62.952 to 77.395)
     - ff_cold
     - met
   * - Time for the bias current to settle within 5% after the supply ramp ends, and after power-down is released
     - at most 10 us
     - 3.49 us (0 to 3.49)
     - ss_cold tramp=1e-06
     - met
   * - Model bandwidth against the transistors' at the same corner
     - at least -10, at most 10 %
     - -1.6796 % (-1.6796 to -0.9562)
     - ff_cold
     - met
   * - Failures of the self-checking register bench
     - at most 0
     - 0 (0 to 0)
     - tt
     - met
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0 (0 to 0)
     - tt
     - met
   * - Routing violations after the OpenROAD flow
     - at most 0
     - 0 (0 to 0)
     - tt
     - met
   * - Worst setup slack at the slow corner with a 5% derate
     - at least 0 ns
     - 11.988 ns (11.988 to 11.988)
     - tt
     - met
   * - Worst hold slack at the fast corner with a 5% derate
     - at least 0 ns
     - 0.186 ns (0.186 to 0.186)
     - tt
     - met
   * - DC CMRR over the full range, worst of the mismatch run
     - at least 60 dB
     - 53.936 dB (53.936 to 86.263)
     - tt sample 25
     - missed, stretch
   * - Input-referred noise from 1 kHz to 5 MHz, rms, estimated from .noise
     - at most 100 uV
     - 146.08 uV (97.79 to 146.08)
     - ss_hot
     - missed, stretch
   * - Gain at every common mode over the mismatch run, resistor ratios included
     - at least 19.7, at most 20.3 V/V
     - 20.381 V/V (19.626 to 20.381)
     - tt sample 6
     - missed
   * - Input offset at 0.9 V common mode, mean plus and minus three sigma of the mismatch run
     - at least -6, at most 6 mV
     - -6.1193 mV (-6.1193 to 6.0052)
     - tt, 3sigma of 30 samples
     - missed
   * - Small-signal CMRR at 0.9 V common mode and 1 kHz, worst of the mismatch run
     - at least 50 dB
     - 59.106 dB (59.106 to 93.362)
     - tt sample 4
     - met
   * - Time from one test switch opening to the next one closing, at every write, ATB change and reset, with the routed register
     - at least 0 ns
     - 3.219 ns (3.219 to 31.041)
     - ff_cold
     - met
   * - Overshoot of OUT after each 20 mV input step at 0.9 V common mode, percent of the step, whole circuit
     - at most 20 %
     - 0.01 % (0 to 0.01)
     - ff_cold
     - met
   * - Settling to 1% after full-scale steps (-35 mV to +35 mV and back) at 0.35 V and 1.4 V common mode, each level held 3 us
     - at most 250 ns
     - 173.08 ns (73.89 to 173.08)
     - ss_cold
     - met
   * - Core supply current in power-down, averaged from 23 us to 28 us after the power-down edge
     - at most 1 uA
     - 0.0037325 uA (0.0037325 to 0.0037325)
     - tt
     - met
   * - Core supply current in power-down at every corner, averaged from 23 us to 28 us after the power-down edge
     - at most 1 uA
     - 0.018004 uA (0.0037325 to 0.018004)
     - ff_hot
     - met, stretch
   * - OUT in power-down, from full scale, averaged from 23 us to 28 us after the power-down edge
     - at least -50, at most 50 mV
     - -0.0060736 mV (-0.0060736 to -0.002281)
     - ss_hot
     - met
   * - Peak OUT error after 100 mV common-mode steps in 10 ns at 0.9 V and 17.5 mV, and after a droop with a load step
     - at most 70 mV
     - 117.77 mV (29.311 to 117.77)
     - ff_cold
     - missed
   * - Time for OUT to return within 1% after each common-mode step and after the droop with a load step
     - at most 250 ns
     - 172.51 ns (69.75 to 172.51)
     - ss_cold
     - met

The analog figures of this table come from the extracted conveyor and network leaves with the other blocks on their schematics, and the whole-circuit benches (top, matrix) simulate the register as routed. The model row compares the model with the transistors, the logic rows come from Icarus on the RTL and on the synthesised netlist with the kit's cell models, and the flow rows from the stock OpenROAD flow and OpenSTA on the routed register. The timing views of the flow are more pessimistic than the macro's range (1.60 V and -40 C). The mismatch gain row, the offset's mean ± 3 sigma and the common-mode step error are missed rows, and their reasons and recorded attempts are kept in ``signoff/pending``. The DC CMRR row is the specification's on the schematic, where the worst of the same 30 samples reads 51.5 dB (sample 21, ``signoff sim signoff/indrailsense.toml cmrr --corner tt --schematic --samples 30`` on commit 67eba55, every block from its schematic, before the output sink had its own bias leg, and not run again since; the extracted figure reads 53.9 dB on both circuits). The stability bench reads every loop with OUT near 0.2 V, VREF and 1.6 V at 0.2 V, 0.9 V and VDD - 0.2 V of common mode, opens each conveyor on its own side at full scale, and takes the least margin over every unity-gain crossing. The bandwidth spreads from 5.35 MHz (ss_cold) to 19.1 MHz (ff_cold), 3.6 times, while each corner's own R4 C4 pole, which the ac bench prints, runs from 11.1 MHz (ss_hot) and 11.7 MHz (ss_cold) to 15.0 MHz (tt), 20.5 MHz (ff_cold) and 19.5 MHz (ff_hot), so the front end and not R4 C4 sets the bandwidth, most of all at the slow corners. The curves of ``make plots`` were not drawn again on the present circuit.

Noise
~~~~~

ngspice has no periodic noise analysis, so these figures are estimates from .noise at the operating point. The density was read by the design bench ``noise_density`` at 0.9 V common mode (``signoff sim benches/design.toml noise_density`` at every corner on commit 1e4aea5, schematic), input-referred to the differential input.

.. list-table:: Input-referred noise density (nV/√Hz), estimated from .noise
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - 1 kHz
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - 1 kHz to 5 MHz (uV rms)
   * - tt
     - 318
     - 125
     - 59.5
     - 42.7
     - 96.6
   * - ss_cold
     - 349
     - 137
     - 64.7
     - 46.0
     - 105.2
   * - ss_hot
     - 350
     - 139
     - 69.2
     - 52.3
     - 118.9
   * - ff_hot
     - 318
     - 125
     - 60.1
     - 43.7
     - 98.0

The integrated figures on the schematic agree with those of the noise row on the extracted input stage (96.6 uV to 119.3 uV) within 0.3%. Flicker noise dominates below about 100 kHz, and the density falls to 43 nV/√Hz to 52 nV/√Hz at 1 MHz.

Common-mode rejection against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DC CMRR row compares the gain with the spread of OUT over the whole common-mode range, as 20·log10(G·(VDD - 0.4 V)/ΔV_OUT). The small-signal CMRR at one common mode follows the local slope of the offset instead, which can be steeper. The design bench ``cmrr_frequency`` reads the common-mode gain and the CMRR at 0.9 V from 1 kHz to 10 MHz (``signoff sim benches/design.toml cmrr_frequency --corner tt`` with no mismatch and with 30 samples, commit 1e4aea5, schematic).

.. list-table:: CMRR at 0.9 V, tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - 1 kHz
     - 1 MHz
     - 5 MHz
   * - nominal, no mismatch
     - 112.0 dB
     - 80.1 dB
     - 68.3 dB
   * - worst of 30 samples (sample 30)
     - 41.1 dB
     - 40.5 dB
     - 35.6 dB
   * - samples under 50 dB at 1 kHz
     - 7 of 30
     -
     -

Note that 7 of these 30 samples are under 50 dB at 0.9 V in small signal, while the DC row (extracted input stage, its own 30 samples) is met with 54.4 dB at worst. The two runs simulate different netlists of the conveyors, so their samples are not the same draws. A core-rail droop near 0.9 V reaches OUT through the small-signal figure.

Headroom at 1.7 V
-----------------

The design bench ``headroom`` takes the operating point of the core at 0.2 V, 0.9 V and VDD - 0.2 V of common mode, each at -35 mV and +35 mV (so OUT at 0.2 V and 1.6 V), and prints VDS - VDSAT of every device that must stay saturated with the least margin of each block. It was run as ``signoff sim benches/design.toml headroom --corner ss_cold --schematic`` and with ``--corner ss_hot``, on commit 1e4aea5 (schematic). VDSAT is BSIM4's. A device in weak inversion is saturated once VDS exceeds a few thermal voltages (about 0.1 V), so it can show a small or negative margin and still be saturated.

.. list-table:: Least VDS - VDSAT of each block, ss_cold and 1.7 V
   :header-rows: 1
   :widths: 14 26 24 9 9 9 9

   * - Block
     - Device
     - Point
     - VDS (V)
     - VDSAT (V)
     - Margin (mV)
     - ss_hot (mV)
   * - conveyor
     - MOP (X output PMOS)
     - X at 1.518 V
     - 0.182
     - 0.084
     - 98
     - 73
   * - conveyor
     - MZP (its Z copy)
     - X at 1.518 V
     - 0.147
     - 0.084
     - 63
     - 59
   * - conveyor
     - MON (X output NMOS)
     - X at 0.183 V
     - 0.183
     - 0.069
     - 114
     - 81
   * - conveyor
     - fold PMOS sources (xmp3, xmp4)
     - common mode 0.2 V
     - 0.108
     - 0.088
     - 20
     - 29
   * - conveyor
     - fold NMOS sinks (xmn3, xmn4)
     - common mode 0.2 V
     - 0.202
     - 0.151
     - 51
     - 46
   * - conveyor
     - PMOS pair tail (xmpt)
     - common mode 1.5 V
     - 0.103
     - 0.101
     - 2
     - 192
   * - DDCC
     - X stage PMOS and its Z copy (xmpx, xmpz)
     - DDCC X at 1.073 V
     - 0.219
     - 0.201
     - 18
     - 65
   * - DDCC
     - fold sources (xmfa, xmfb)
     - any
     - 0.300
     - 0.242
     - 58
     - 95
   * - output amplifier
     - output PMOS (xmo), weak inversion
     - OUT at 1.605 V
     - 0.094
     - 0.114
     - -19
     - -58
   * - output amplifier
     - NMOS mirror (xmmd, xmmo)
     - any
     - 0.134
     - 0.103
     - 31
     - 17
   * - output amplifier
     - output sink (xmsink), on its own bias leg, commit eee9177
     - OUT at 0.202 V
     - 0.202
     - 0.076
     - 126
     - 91
   * - bias
     - degenerated NMOS (xmn2)
     - any
     - 0.475
     - 0.078
     - 397
     - 468

Node voltages at ss_cold against their limits: the conveyors' summing node stays at 1.157 V or more (at least 0.4 V above VSS is required), the X nodes reach 0.183 V to 1.518 V (the full range is 0.1825 V to 1.5175 V), the DDCC X node stays within 0.725 V to 1.073 V (0.72 V to 1.08 V allowed) and OUT reaches 0.203 V to 1.605 V.

The lvt pair tails of the conveyors (xmsm, xmnt) read negative margins at 0.2 V only because that pair is cut off there by design. The PMOS pair tail has 2 mV at 1.5 V, where its current is steered into the lvt pair through the tail switch, and 7 mV at 0.9 V. The output PMOS of the amplifier runs in weak inversion with 94 mV across it at 1.6 V, as planned, and the cascoded first stage keeps the loop gain (the gain row is met at every corner). The output sink runs at a fifth of the nb density from a bias leg of its own, so it stays saturated at OUT = 0.2 V at both slow corners; its row comes from the same bench on commit eee9177 (schematic), and the other rows are those of commit 1e4aea5.

Area
----

.. list-table:: Area of each block
   :header-rows: 1
   :widths: 40 18 42

   * - Block
     - Area (um2)
     - Source
   * - input stage (both conveyors, R1, R2, Miller capacitors)
     - 100,796
     - drawn layout, 639.1 um x 157.7 um: two conveyor leaves (319.9 um x 157.7 um, 50,461 um2 each) beside the R1/R2 network leaf (69.2 um x 41.9 um, 2,899 um2), as printed by ``layout/input_stage.py`` on commit 658bede
   * - DDCC
     - 14,500
     - estimate
   * - inject divider
     - 7,600
     - estimate
   * - R3, R4, C4 and the hold inverter
     - 2,800
     - estimate
   * - output amplifier
     - 2,700
     - estimate
   * - bias, with the 0.8 pF delay capacitor
     - 1,600
     - estimate
   * - switches, drivers, clamp and ATB resistor
     - 1,400
     - estimate
   * - test register
     - 3,600
     - routed by the OpenROAD flow (60 um x 60 um die, 2,410 um2 core, 731 um2 of cells with the clock tree, hold and port buffers and taps), CI run of commit 3390d2d

The estimates are those of the design notes (section Area), made for the sizes of commit c044d17 by a script that was not kept, so those of the DDCC and the output amplifier, resized since, are out of date. It takes a MOSFET as nf·(L + 0.58)·(W/nf + 0.36) um2 times 2.5, a res_high_po unit as (w + 1.4)·(l + 3) um2 times 1.3 and a MIM capacitor as (w + 1)·(l + 1) um2 times 1.2, from the schematic sizes. The blocks add up to about 135,000 um2, with no routing between them, and the macro's total waits for a floorplan. The wire resistance outside the Kelvin sense of R2 is about 1 ohm at each end by hand count (-0.05% of G1), which capacitance-only extraction does not show.

.. image:: input_stage.png
   :alt: layout of the input stage

Typical curves
--------------

The curves are drawn by ``tools/plots.py`` from the wrdata records of the runs that ``make plots`` makes on commit 1e4aea5: dcgain and top at tt and ac at every corner from the sign-off configuration (input stage extracted), and cmrr_frequency at tt from the design configuration (schematic).

.. image:: dcgain.png
   :alt: full-scale gain against common mode at tt

.. image:: ac.png
   :alt: OUT/Vd against frequency at every corner and every 0.1 V of common mode

.. image:: step.png
   :alt: OUT after the rising and falling 20 mV steps of the top bench at tt

.. image:: cmrr_frequency.png
   :alt: CMRR against frequency at 0.9 V, nominal and 30 mismatch samples

Behavioural model
-----------------

The Verilog-A model ``model/indrailsense.va`` (gain, two poles, common-mode gain with one zero, offset, input noise density and clipping) takes its parameters from block runs at each corner, described in `the model description <model.rst>`_ with what it leaves out. Its -3 dB frequency is compared with the whole core's at 0.9 V by the model bench (the ``model`` bench of the ``signoff run`` of commit eee9177, extracted conveyor and network):

.. list-table:: Model against the transistors
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - core bandwidth (MHz)
     - 9.09
     - 5.90
     - 6.12
     - 15.86
     - 15.12
   * - model bandwidth (MHz)
     - 8.99
     - 5.82
     - 6.06
     - 15.59
     - 14.89
   * - bw_error_pct (limit ±10%)
     - -1.11
     - -1.28
     - -0.96
     - -1.68
     - -1.51

The model lies 0.96% to 1.68% under the transistors at every corner; each of its two poles is read from its block run at the frequency where the two block runs together fall 3 dB (see the model description). No other figure of this datasheet comes from the model.
