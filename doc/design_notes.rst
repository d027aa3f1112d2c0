Design notes
============

These notes record how each block of IndRailSense was sized, the design benches that set the sizes, and every design failure met on the way with its cause and fix. The input stage is drawn as two leaf cells, the conveyor and the R1/R2 network, and every sign-off row simulates their extracted netlists (capacitance only); the other blocks are simulated from their schematics with junction areas and estimated wire loads. A figure that names a sign-off bench, a design bench of ``make design`` or a run can be made again from the repository. A figure marked scratch comes from a block-level deck run while sizing that is not kept, and is said to be so.

Bias reference
--------------

The reference is a beta multiplier with a ratio of 5 between its two NMOS devices and a source resistor of five signal units (about 10 kohm). Its two diode devices are the distributed references of every block: ``nb`` is the gate of an nfet_01v8 4/2 carrying the unit current and ``pb`` the gate of a pfet_01v8 20/1 carrying the same current. A weak PMOS pulls a start-up node high while ``nb`` is low and kicks ``pb`` down, and it is overridden once ``nb`` rises. Power-down pulls ``nb`` to VSS and ``pb`` to VDD and grounds the start-up node. Bias-good compares one unit current against a sub-microamp pull-up.

.. list-table:: Unit current (operating point of the bias with mirror loads, scratch deck, schematic)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Unit current (uA)
     - 9.6
     - 7.5
     - 9.6
     - 14.8

Failures
~~~~~~~~

* The 0.42/20 pull-ups fall in a bin with a negative Pclm at ss, so a plain ngspice run stopped there. Each is now two 0.42/10 devices in series.
* After power-down, OUT sat at 0.73 V and VDD drew about 270 uA at tt, because the output amplifier's gate o1 floated low and its 200 um PMOS beat the clamp. Every gate and bias node now has a power-down pull.
* Bias-good released the clamp 0.1 us after power-down release, while ``nb`` overshot and the DDCC's X swung between 0.29 V and 1.03 V, so OUT went to VDD for 0.2 us to 0.4 us. The release delay and the held output amplifier fixed it. A first 0.2 pF delay capacitor was too short (0.57 us).
* l=0.15 PMOS devices in the switch drivers and inverters leaked 2 uA at ff_hot in power-down. Devices that are off there are now 0.5 um long (9 nA).
* The first bias-good threshold device, an nfet_01v8 0.42/20 with its gate at VDD, has no valid model bin at the slow corner (BSIM4 stops with a negative Pclm), so the operating point failed at ss_cold and ss_hot. The comparator was turned round: a one-unit NMOS mirror now pulls the sense node down against a pfet_01v8 0.42/20. That size then proved to stop plain ngspice at ss as well (the first item above), and it is now two 0.42/10 devices in series.
* After a large differential step, OUT drifts for microseconds (design bench ``modes``, commit 9d296b3). MON's quasi-floating gate first moves with ``sum`` through 6 pF, then relaxes to its replica level through the 1/20 triode device with a time constant of about 3 us at tt, so MOP alone must carry the new X current, ``sum`` moves about 10 mV further, and the conveyor's DC gain from its input to ``sum`` turns that into a Y-to-X error of up to 0.3 mV. A 1/5 triode device in a scratch run moved the corner up but made the tail larger in the first microsecond (7.5% of a 0.4 V step at 100 ns, against 3.6%), so the 1/20 device stays. The fix is more DC gain at ``sum``, which needs a conveyor pass and a new layout. It is listed in signoff/pending.
* The start-up bench read a 20 us start time at ff_hot because trapezoidal integration rang on the supply current of the bias, alternating by 12 uA at every time step. The start-up and top benches now use Gear integration.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

In power-down every bias node goes to a rail and every output gate to its off rail: the conveyor's ``drive`` to VDD and its MON gate to VSS, the DDCC's and the output amplifier's gates and cascode biases to their rails, and the switch drivers open every switch. The output amplifier is held off together with the OUT clamp until bias-good, so it never fights the clamp. Devices that are off in power-down and would leak at ff_hot are 0.5 um long. The powerdown bench reads 2.1 nA from VDD at tt and 6.8 nA at ff_hot, OUT within 1 uV of VSS, and under 1 nA drawn from VREF (CI run of commit 9ea4782, extracted input stage). The current from VREF in power-down is printed as ``iref_pd_ua``.

Bias-good reaches the clamp through a delay: a small copy of the unit current charges 0.8 pF to an inverter threshold, with a snap device for hysteresis. The clamp opens 2.4 us after the supply ramp ends at tt (1.6 us at ff_hot, 3.3 us at ss_cold), which is longer than the loops take to settle after a start (the DDCC X node is within 1.5 mV after 0.7 to 0.8 us). OUT is within 1% of its final value 2.6 us after the ramp or the power-down release at tt, 1.7 us to 3.6 us over the corners (design bench ``bias_release``). The delay is proportional to the area of ``xcdelay``.

Every mode in turn
~~~~~~~~~~~~~~~~~~

On the present class-AB conveyor, with the output sink on its own bias leg, the same bench at tt (``signoff sim benches/design.toml modes --corner tt --schematic`` on the circuit of commit eee9177) reads OUT as 1.2527 V in normal mode, 0.9015 V shorted, 1.3027 V and 0.5012 V injected (20.04 V/V from the steps), 1.2889 V and 1.2173 V with X_P and X_N on ATB, -14 uV in power-down and 1.2527 V after the wake-up. Every change between normal, shorted and injected modes is within 0.025% of its final level 250 ns after the edge, and switching X_P onto ATB holds OUT above 1.7 V for 0.29 us while the tester bus charges. The core draws 1.283 mA to 1.289 mA in every powered mode and 4.4 nA in power-down, with peaks of 1.59 mA to 1.75 mA at the mode changes and 2.11 mA at the power-down edge, where OUT rises to 1.31 V before the clamp takes it (1.56 V with the sink on nb, commit 3eacd3c). At the wake-up the core current peaks at 7.1 mA 0.26 us after the release, is above 4 mA for 22 ns, rings for about 0.4 us with up to 0.8 mA peak to peak in the 50 ns to 500 ns after the peak (8.5 mA and 2.1 mA by the same reading on commit 3eacd3c), and is above 1.6 mA for 0.38 us in all. Which loop rings while the bias comes up was not traced. The clamp holds OUT at VSS through it and lets go 2.58 us after the release, and OUT peaks at 1.35 V. The rest of this section describes the previous conveyor.

The design bench ``modes`` steps the core through normal, shorted, inject +, inject -, X_P and X_N on ATB (with the normal switch on), 8 us of power-down and a wake-up, 4 us each, through the kit inverters of the bench harness, at 0.9 V and 17.5 mV of differential input. Its run at tt on commit 9d296b3 (schematic conveyors, the design configuration) read OUT as 1.2525 V in normal mode, 0.9034 V shorted, 1.3002 V and 0.5053 V injected (a gain of 19.87 from the steps), 1.2852 V and 1.2169 V with X_P and X_N on ATB, ATB at 0.8993 V and 0.8821 V, 1.3 uV in power-down and 1.2510 V after the wake-up. The core drew 0.956 mA to 0.969 mA in every mode that is powered up, and 3.9 nA in power-down. What the waveforms show beside those figures:

* The core current peaks at 1.28 mA to 1.65 mA for 2 ns to 70 ns at each mode change and at 3.55 mA 0.21 us after the wake-up, above 1.5 mA for 1.8 us (design bench ``modes`` at tt on commit b51d901, schematic). The datasheet gives it as inrush.
* Switching X_P onto ATB pulls X_P towards the discharged 10 pF of the tester bus through 10 kohm, and OUT sits at VDD for about 0.4 us until the bus has charged. OUT is not specified with ATB on.
* At the power-down edge OUT rises to 1.51 V for about 50 ns before the clamp takes it to VSS.
* At the wake-up the clamp holds OUT at VSS for 2.57 us, then OUT overshoots to 1.53 V for about 20 ns. The core current peaks at 3.5 mA when power-down is released and is still 1.08 mA, 13% above its normal figure, 3 us after bias-good, because MON's quasi-floating gate recovers from VSS slowly (next item).
* After each large step OUT keeps drifting for microseconds. Against OUT 4 us after the change, the 0.4 V step from shorted to inject + is 1.23% short at 250 ns, 0.83% at 1 us and 0.18% at 3 us, and the 0.8 V step from inject + to inject - is 1.41%, 0.95% and 0.21% off. The top bench's 0.4 V steps in normal mode drift by about 0.3% over 1.5 us (CI run of commit 9ea4782, tt, extracted input stage), inside the settling row. The tester has to wait about 5 us after a mode change for a reading within 0.2%.

Conveyor
--------

Each conveyor is a rail-to-rail CCII+. An nfet_01v8_lvt pair (120/2) and a pfet_01v8 pair (560/0.25, in its own well tied to its sources) feed a folded-cascode summing node ``sum``. The PMOS pair runs on a 52 uA tail, which a tail switch steers into the lvt pair through a 0.72 mirror (38 uA) as the common mode rises. The switch gate is an lvt diode, so the handover runs from about 0.6 V to 0.8 V and follows the lvt threshold over the corners. An lvt source follower (240/0.5 at 100 uA) copies ``sum`` onto ``drive``, the gates of MOP and its Z copy MZP (pfet_01v8 100/1 each).

MON and its copy MZN (nfet_01v8 100/1) are driven from ``drive`` through a DC-coupled translinear class-AB control. An eighth-size copy of MOP feeds a 1:16 NMOS mirror that sinks twice the MOP current from the MON gate ``gn``, and an lvt follower (``xmc``, 108/1) from ``vab`` supplies it. ``vab`` is the gate drop of a standard device at MON's density (``xmta``) plus that of an lvt device at the density of ``xmc`` (``xmtb``), so the gate drops of ``xmc`` and MON add up to those of the stack and the product of the MOP and MON currents is held. MON and MZN are standard-threshold devices because their threshold mismatch lands in Z as an offset current (section Offset over mismatch). Both output devices carry about 26 uA at rest with a 10 uA unit current, and each can push or pull about ten times that while the other falls to a few percent of it. Because nothing in the path is AC coupled, MON carries the same share of the signal from DC up to the control's own poles, which lay near 80 MHz to 100 MHz with the earlier 54/1 follower (scratch).

Both output devices are cascoded (``xmopc``, ``xmonc``), so their drains ``pa`` and ``na`` sit at fixed levels inside the Z range: ``pa`` one lvt gate drop below VDD and ``na`` one above VSS. Near its own rail each cascode runs in triode and its output device's drain follows X. The Z copies are cascoded in the same way, and each copy cascode gate comes from a diode replica hung from ``pa`` or ``na`` at the copy cascode's current density, so the copy drains sit at the output devices' drains over the whole X range. The replica currents are constant and leave only a constant offset in Z. ``xmcr``, the lvt diode that sets ``pa``, needs its own isolated p-well with its body at its source.

The loop is compensated at ``sum``. A 4 pF MIM with 1 kohm returns to the R2 midpoint, which carries the X common mode and no differential signal, so it is a Miller capacitor for the common-mode loop and a grounded one for the differential loop. A 4.6 pF MIM with 2 kohm to VSS sets the differential crossover. The cascode gates and ``vab`` are decoupled with 1 pF each. In power-down ``sum`` and ``gn`` go to VSS, ``drive`` to VDD, and ``vab`` to VSS, so the control follower is off as well.

Design benches
~~~~~~~~~~~~~~

Every figure below is from the schematic on commit 271984e, through ``signoff sim benches/design.toml BENCH --corner CORNER`` (design benches) or a copy of ``signoff/indrailsense.toml`` without the input stage's layout and parasitics lines (whole-macro benches, schematic conveyors).

.. list-table:: Conveyor figures at the five corners (schematic, commit 271984e)
   :header-rows: 1

   * - Bench and figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``ccii_zx``, Z/X spread against X = 0.9 V over 0.18 V to VDD - 0.18 V (%)
     - 0.17
     - 0.52
     - 0.26
     - 0.14
     - 0.22
   * - ``ccii_zx``, Z/X range
     - 0.9906 to 0.9924
     - 0.9897 to 0.9958
     - 0.9900 to 0.9926
     - 0.9908 to 0.9923
     - 0.9909 to 0.9930
   * - ``ccii_zx_frequency``, worst deviation of abs(i(Z)/i(X)) from 10 Hz up to 1 MHz (%)
     - 0.061
     - 0.064
     - 0.073
     - 0.051
     - 0.059
   * - ``ccii_zx_frequency``, the same up to 30 MHz (%)
     - 31 to 52
     - 29 to 52
     - 40 to 64
     - 27 to 46
     - 36 to 53
   * - ``ccii_loop``, common-mode crossover (MHz) and least margin (deg)
     - 15.0 to 17.0, 60.5
     - 10.5 to 11.4, 60.8
     - 11.2 to 12.6, 64.1
     - 21.8 to 25.1, 57.7
     - 23.7 to 27.7, 59.8
   * - ``ccii_loop``, differential crossover (MHz) and least margin (deg)
     - 12.4 to 13.6, 67.8
     - 8.5 to 9.3, 74.6
     - 9.7 to 10.4, 74.6
     - 17.4 to 19.1, 61.3
     - 18.8 to 20.0, 64.3
   * - ``ccii_loop``, highest common-mode loop gain above 2.5 times the crossover (dB)
     - -3.4
     - -4.7
     - -4.0
     - -2.6
     - -2.3
   * - ``ccii_handover``, PMOS pair's share of the summed input gm at 0.9 V (%)
     - 1.9
     - 3.2
     - 2.2
     - 1.3
     - 1.0

``ccii_loop`` opens both conveyors at their sense ports by double injection at 0.2 V (PMOS pair alone), 0.7 V (both pairs), 0.9 V (lvt pair alone) and VDD - 0.2 V. The class-AB room bench ``ccii_class_ab`` holds X at 0.2 V and 1.5 V and loads it with zero and with plus and minus nine times the quiescent current. With MON and ``xmta`` standard devices (``signoff sim benches/design.toml ccii_class_ab --corner ss_cold,ss_hot --schematic`` on commit 67eba55 with the bench's device types corrected), the gate-to-gate voltage is -0.13 V to 0.04 V at ss_cold and every control device keeps at least 301 mV beyond its saturation voltage, and at ss_hot 0.06 V to 0.27 V and 102 mV. MOP and MON each reach 241 uA to 243 uA while the other falls to 0.6 uA to 1.1 uA.

The whole-macro benches on the schematic conveyors give a common-mode step error of 65.2 mV at tt and 62.4 mV at ss_cold (``cmstep``, limit 70 mV, against 98.5 mV at tt for the previous conveyor in the same setting), and 53.5 mV at ss_hot and 68.3 mV at ff_cold with the follower at 50 uA and the earlier cascode bias (scratch). The -3 dB bandwidth is 20.6 MHz at tt and 10.2 MHz at ss_hot (``ac``, against 8.9 MHz and 6.8 MHz for the previous conveyor). The ``modes`` bench reads 1.048 mA in normal mode and 4.3 nA in power-down at tt. One conveyor draws about 355 uA at tt with a 10 uA unit current (scratch operating-point deck), or about 340 uA at the 9.6 uA that the bias gives at tt.

The input offset over mismatch is given in the section Offset over mismatch. On commit 77122ae, with the follower at 50 uA, the gain over the common-mode range read 19.37 V/V to 20.29 V/V with 60 of 450 values outside 19.7 V/V to 20.3 V/V (``gain_mc``), against 19.53 V/V to 20.51 V/V in the CI run of commit 3390d2d on the extracted previous conveyor.

Z/X current gain
~~~~~~~~~~~~~~~~

The design bench ``ccii_zx`` sweeps Y, and with it X, from 0.18 V to VDD - 0.18 V with Z held at 0.9 V, and loads X with 4 kohm to Y ± 35 mV. Its spread figure is the largest deviation from the gain at X = 0.9 V. What remains of it is the copy drain offset: the replica diodes run at a drain voltage near 0.8 V and the copy cascodes near 0.3 V, so drain-induced barrier lowering leaves ``zp`` 5 mV to 11 mV away from ``pa`` (ss_cold, scratch operating point), which is the likely cause of the 0.5% at ss_cold, because MOP at 0.5 um has a high output conductance and the offset changes where the top of the X sweep pushes ``pa`` up. The absolute gain of 0.990 to 0.996 is centred by the DDCC's Z copy, as before.

The frequency bench ``ccii_zx_frequency`` drives Y at 0.3 V, 0.9 V and 1.5 V with X returned through 4 kohm. Up to 1 MHz the ratio stays within 0.075%, because MON's share no longer changes with frequency. Above a few MHz the X pin current falls behind the output current, which the Z copy follows: about 0.9 pF of gate capacitance of the two input pairs sits on X (scratch operating point at tt), and 2·pi·f·C·R reaches about 0.7 at 30 MHz with 4 kohm.

Offset over mismatch
~~~~~~~~~~~~~~~~~~~~

The kit's mismatch model gives every MOSFET one threshold shift, of 3.36 mV·um (nfet_01v8), 5.46 mV·um (nfet_01v8_lvt) or 5.86 mV·um (pfet_01v8) over the square root of its gate area, and nothing else. The input offset of a sample is then the sum over the devices of each shift times the offset that a 1 mV step on that device's gate gives at 0.9 V. A scratch deck steps every gate of the conveyors, the DDCC, the output amplifier and the bias in turn (tt, schematic), and with the shifts that the offset bench drew for each device, printed from the same sample decks, it reproduces the bench's 30 offsets with a correlation of 0.998 and 0.11 mV rms. The table gives each group's share as one sigma at the input.

.. list-table:: Offset sigma at the input from each group (scratch sensitivity deck, tt, schematic)
   :header-rows: 1

   * - Group, each conveyor
     - Gate step to input offset
     - Commit a9b04b2 (mV)
     - This circuit (mV)
   * - MON and MZN
     - 1.1
     - 0.91
     - 0.52
   * - MOP and MZP
     - 0.8
     - 0.65
     - 0.64
   * - lvt input pair
     - 1.0
     - 0.69
     - 0.49
   * - fold sinks MN3, MN4
     - 1.05
     - 0.66
     - 0.67
   * - fold loads MP3, MP4
     - 1.7
     - 0.58
     - 0.42
   * - one conveyor
     -
     - 1.60
     - 1.25
   * - DDCC (mirror, X and Z PMOS, fold, sinks, pairs)
     -
     - 1.08
     - 0.93
   * - output amplifier
     -
     - 0.24
     - 0.24
   * - macro
     -
     - 2.51
     - 2.01

An output device and its Z copy matter because any difference between them at the 26 uA quiescent current is a Z current that R2/2 refers to the input, so the gate step reaches the input as gm times 2 kohm. The fold sinks and loads reach it as their gm over the input pair's. MON and MZN are therefore standard nfet_01v8 100/1 rather than lvt, the input pair is 120/2, the fold loads 396/2.8, the DDCC's fold sources 49.5/5.66 and its mirror 11.3/2.83. In the ``signoff run`` of commit eee9177 the offset reads -4.36 mV to 3.00 mV over 30 samples at tt with a sigma of 2.02 mV, so mean ± 3 sigma spans -6.12 mV to 6.01 mV, 0.12 mV outside the offset_spread row, which stays open (-6.11 mV to 5.81 mV in the CI run of commit 658bede; the draws of the same seeds moved when the output amplifier gained two devices). The DC CMRR reads 53.9 dB worst in the same run on the extracted leaves, and 51.5 dB worst on the schematic (``signoff sim signoff/indrailsense.toml cmrr --corner tt --schematic --samples 30`` on commit 67eba55, sample 21, before the sink's bias leg, not run again), where the specification holds it.

Sizing passes
~~~~~~~~~~~~~

The first three passes are those of the first cut, recorded in the design notes of commit 77385b1. Figures marked scratch come from decks or variant netlists that were not kept.

.. list-table:: Conveyor passes (schematic)
   :header-rows: 1

   * - Pass
     - Change
     - Result
     - Run
   * - 4
     - follower-driven output, quasi-floating MON gate, Miller capacitors from the own X and cross-coupled from the other X, X-tracking copy drains, Iq 25 uA
     - all loops 52 deg or more and no midpoint capacitor, but the differential Miller current reached the Z copy: top bench overshoot 42% to 66% and settling up to 699 ns, cmstep error 46 mV to 120 mV
     - signoff sim on commit 9ca29ca
   * - 5
     - Miller capacitor returned to the R2 midpoint with a grounded share at ``sum``, PMOS pair 52 uA, lvt pair 38 uA, 6 pF coupling to the MON gate
     - no Z peaking, overshoot 13.3% worst, settling 104 ns worst, bandwidth 5.30 MHz at ss_cold, gain 19.75 to 20.25; cmstep error still up to 118 mV
     - CI run of commit 9ea4782, extracted input stage
   * - 5, measured again
     - none
     - ``ccii_zx`` spread 1.0% to 1.3%, ``ccii_zx_frequency`` 0.7% to 3.1% up to 1 MHz, differential crossover 7.8 MHz to 9.1 MHz at ss_hot, cmstep error 98.5 mV at tt, bandwidth 8.9 MHz at tt and 6.8 MHz at ss_hot
     - design benches on commit 20230d4, whole-macro benches on the schematic
   * - 6
     - translinear class-AB control of the MON gate, MOP 200/0.5, MON lvt 100/1, both outputs cascoded with replica-held copy drains, Miller 1.5 pF to 3 pF with small grounded shares
     - differential loop 44 deg to 63 deg, common-mode loop unstable (crossing 40 MHz to 100 MHz with negative margin) at every corner
     - scratch
   * - 7
     - the previous 2 kohm, 3.4 pF and 2 kohm, 4.6 pF compensation on the new output stage
     - stable at tt, common-mode loop unstable at ff_cold
     - scratch
   * - 8
     - 1 pF decoupling on the cascode gates and ``vab``, 0.25 kohm to 0.5 kohm in series with the Miller capacitor, 2 kohm to 4 kohm with the grounded one
     - 55 deg or more at ff_cold with a 3 pF Miller capacitor and 4 kohm, but the common-mode loop gain came back to +1.8 dB to +2.9 dB near 70 MHz to 90 MHz at tt, ff_cold and ff_hot
     - scratch, and ``ccii_loop`` once it printed the late gain
   * - 9
     - grounded share 2 kohm and 4.6 pF, Miller share 0.5 kohm and 3.4 pF, replica ``xmrp`` 4.5 um, switch diode lvt 4/1, ``xmb1`` 1/1
     - every loop 56 deg or more, late gain -1.5 dB worst, ``ccii_zx`` spread 0.14% to 0.52%, cmstep 67.5 mV at tt, offset -5.99 mV to 4.08 mV
     - commit 77122ae, design and whole-macro benches
   * - 10
     - follower back to 70 uA
     - every loop 57.7 deg or more, late gain -2.3 dB worst, cmstep 65.2 mV at tt, about 20 uA more per conveyor
     - commit 271984e, table above
   * - 11
     - MOP, MZP 100/1 and the control's MOP copy 12.5/1 in place of 200/0.5 and 25/0.5, so ``drive`` and ``sum`` sit about 0.1 V lower
     - G1 4.951 to 4.968 at every corner (4.817 at ff_hot and 4.835 at ss_hot before, from a Y-to-X gain of 0.973 with ``xmp6`` 37 mV across it at ff_hot), common-mode margin 53.2 deg at ff_cold, late gain -2.5 dB worst, ``ccii_zx`` spread 0.69% at ss_cold
     - scratch copy of ``g1`` and ``ccii_loop`` at ff_cold, ff_hot and ss_hot on the schematic, commit 60ccdb3
   * - 12
     - common-mode Miller capacitor 4 pF with 1 kohm, output-gate follower at 100 uA
     - on the extracted leaves at ff_cold the common-mode margin rose from 41.4 deg to 52.5 deg, and the cmstep error at tt fell from 80.7 mV to 75.3 mV (68.6 mV at ss_cold)
     - ``ccii_loop`` through a scratch configuration that simulates the extracted leaves, and ``cmstep``, commit 60ccdb3 with the change (scratch copies)

Failures
~~~~~~~~

* With the output devices cascoded, the X node carries little capacitance, so above the Miller range the common-mode loop gain flattened at gm1 times the resistance seen at ``sum`` (2 kohm in series with each capacitor gave about 1.1 at ff_cold) and crossed at 40 MHz to 100 MHz (scratch). The Miller resistor is now 0.5 kohm, near 1/gm of the output pair, and the grounded branch takes the larger resistor.
* The cascode gates and ``vab`` come from diodes of tens of kohm, so the sources of ``xmonc`` and ``xmc`` looked inductive and the common-mode loop gain peaked near 50 MHz to 60 MHz (scratch, found by shorting the MON gate to AC ground, which removed the peak). Each of these nodes now has 1 pF to its rail.
* Slowing the class-AB control on purpose (2 pF on the mirror node) made MOP carry the signal alone at the crossover, and the common-mode margin fell to 12 deg to 19 deg at ff_cold (scratch). The control is kept fast instead.
* The margin at the first crossing hid a second one: at 0.7 V the common-mode loop gain rose back to +2 dB near 90 MHz at ff_hot and +2.9 dB at ff_cold with the phase past -180 deg (scratch copy of ``ccii_loop``). ``ccii_loop`` now prints the highest loop gain above 2.5 times the crossover. A 0.5 kohm Miller resistor, 2 kohm in the grounded branch and 3.4 pF brought it to -1.5 dB, and the follower at 70 uA rather than 50 uA to -2.3 dB, which is still a thin gain margin. 100 uA gave -3.0 dB (scratch) but does not fit the current budget. A 0.5 pF capacitor straight on ``sum`` made it worse, and neither a capacitor on the R2 midpoint nor a lower grounded resistor cut the peak by more than about 1 dB.
* Resizing the control's MOP copy to 20/0.5 and ``xmc`` to 50/1 for equal finger widths raised the quiescent current and made the common-mode loop at 0.7 V unstable at ff_hot (scratch), so the control keeps 25/0.5 (three fingers) and 54/1 (six fingers).
* The copy drain replicas ran at a lower density than the copy cascodes and left ``zp`` 24 mV above ``pa`` (scratch operating point). Because of drain-induced barrier lowering at 0.25 um, the replica was made narrower than its density would give (4.5 um). Longer replicas and copy cascodes (0.5 um and 1 um) gave a larger spread at tt (about 0.5% and 0.9%, scratch) and were not kept.
* In power-down, ``vab`` held its charge on its decoupling capacitor and ``xmc`` conducted from VDD into the grounded MON gate: 50 uA in power-down at tt in ``modes``. ``vab`` is now pulled to VSS in power-down, and the bench reads 4.3 nA.
* With the short MOP, ``drive`` and ``sum`` sit higher than with the 240/2 device, and at ss_hot ``sum`` reaches 1.44 V to 1.47 V. The PMOS cascode of the folded cascode (``xmp6``) is then 104 mV to 127 mV into triode (design bench ``headroom`` at ss_hot on commit 271984e), and ``xmp4`` kept 39 mV at ss_cold before ``xmb1`` was narrowed to 1/1 (85 mV after, and the conveyor's least margin at ss_cold is now 85 mV away from 0.2 V). Tying the follower's body to its source lowered ``sum`` by 0.14 V and gave ``xmp6`` 11 mV to 33 mV of margin, but the common-mode loop gain then came back to -0.5 dB at ff_cold and the margin fell to 53.7 deg at ff_hot (scratch), so that change was not kept.
* The lvt pair's keep-alive tail ``xmnt`` and the steered lvt tail ``xmsm`` are in triode at 0.2 V in ``headroom``, where the lvt pair is off by design.
* The drawn conveyor read 41.4 deg of common-mode margin at ff_cold in the stability bench, against 53.2 deg for the same netlist on the schematic (commit 60ccdb3 with C4 at 0.32 pF). Removing the wiring capacitance of ``drive``, ``sum``, ``gn`` with ``vab``, or the X pins one at a time in the extracted netlist gave back 0.5 deg to 2 deg each, and removing all of it 7.3 deg (scratch reruns of the extracted ``ccii_loop`` deck), so the loss is spread over the layout. Pass 12 buys the margin back with more Miller capacitance, a larger lead resistor and a stronger follower.
* With MOP at 200/0.5, ``sum`` sat at 1.67 V at ff_hot, 37 mV below the fold source ``ft2``, so ``xmp6`` was in triode and the Y-to-X gain fell to 0.973 (G1 4.82). MOP at 100/1 keeps the same area with about 0.1 V more VSG.
* The 100 mV common-mode step from 0.9 V to 0.8 V sets OUT ringing at about 25 MHz for about 100 ns (-61 mV and +58 mV at tt with pass 12), while the step back up moves OUT by 28 mV. The falling step ends at the upper edge of the handover, and the Miller current of both conveyors (4 pF at 10 mV/ns) lifts both Z nodes together, which the DDCC rejects only in part at 25 MHz.

* The offset row passed by chance. Its sigma was 2.84 mV (-5.22 mV to 5.35 mV, ``signoff sim`` of the offset bench on commit a9b04b2, the CI draw), so +/-6 mV sat near 2.1 sigma, and the allocation of review finding S4 (about 1.5 mV) had not been checked against a sensitivity run. The offset_spread row (mean +/- 3 sigma) shows it. Three passes were tried on scratch copies of commit a9b04b2, read with the stability bench at ff_cold and the ac bench at ss_cold on the schematic, where that commit gives 64.1 deg and 5.10 MHz. The drawn conveyor loses 11 deg to 14 deg of margin against its schematic, so the schematic margin has to stay near 58 deg.

  1. Every large contributor at twice the area (input pair 240/1, sinks 56/4, loads 396/2.8, MON and MZN standard 100/2, MOP and MZP 100/2, DDCC mirror 16/4 and fold sources 49.5/5.66) predicted 1.52 mV, but the common-mode margin fell to 16.7 deg and the DDCC's to 53.1 deg. One change at a time cost 1.7 deg (MON standard 100/1), 2.3 deg (loads), 8.9 deg (pair 240/1), 12.3 deg (sinks 56/4), 11.7 deg (MON 100/2), 14.0 deg (MOP 100/2) and 10.0 deg of the DDCC's margin (mirror 16/4). Changes of 3 deg to 9 deg each fell to 2.0 deg and 36.0 deg together, with the common-mode crossover pushed up to 28 MHz to 43 MHz. A follower at 150 uA gave back 0.2 deg and a doubled ``xmc`` 2.4 deg. Quiescent current at 0.7 and 0.5 times read 4.13 MHz and 3.04 MHz, a 30 uA DDCC X stage 3.67 MHz at full scale, the DDCC's X and Z PMOS at twice the area 4.20 MHz to 4.30 MHz, and DDCC degeneration of 5 kohm with 0.5 pF to 0.8 pF at ``go`` a DDCC margin of 40.7 deg to 44.9 deg.
  2. R2 halved to 2 kohm and R1 to 5 kohm quarters the copies' share, but needs half the differential compensation. With the 4.6 pF grounded capacitor kept the bandwidth was 2.74 MHz, and with 2.3 pF it was 3.81 MHz at 42.9 deg. With 0.24 pF to 2.3 pF grounded beside a 2 pF to 4 pF Miller capacitor (0.5 kohm to 1 kohm) the common-mode loop had negative margin (-154 deg to -1 deg), because the grounded branch damps that loop above the Miller range.
  3. Kept: MON, MZN and ``xmta`` standard, the pair 120/2, the loads 396/2.8, the doubled ``xmc``, the Z replica source 8/2 and the DDCC's fold sources and mirror at twice the area. It predicts 2.01 mV and reads 58.2 deg at ff_cold on the schematic. The drawn figures are in the section Offset over mismatch and the list below.

Still short
~~~~~~~~~~~

The figures of this list come from the CI run of commit 658bede (extracted leaves) unless another run is named.

* The conveyor loops cross over at 5.7 MHz to 30 MHz at the slow corners (stability bench), below four times the R4 C4 pole, so the front end and not R4 C4 sets the bandwidth at ss_cold and low common mode. The bandwidth there is 5.35 MHz with C4 at 0.22 pF, and the spread between the lowest and the highest corner is 5.35 MHz to 19.1 MHz (``signoff run`` of commit eee9177). A smaller grounded capacitor at ``sum`` (3.8 pF) gave 5.42 MHz at ss_cold on commit 69ef2de but took the common-mode margin at ff_hot to 41.5 deg, and a 62 uA PMOS tail took it to 44.6 deg (scratch copies), so neither was kept.
* The common-mode step error is 29 mV to 118 mV, 10 of 15 figures above the 70 mV limit and 117.8 mV at ff_cold (``signoff run`` of commit eee9177; 116.9 mV in the CI run of commit 658bede, 96 mV before the offset pass), set by the Miller current that both conveyors copy into Z and by the ringing after the step to 0.8 V. In the OUT record of the CI run of commit 658bede that step moves OUT by -80 mV and +117 mV at ff_cold and -78 mV and +102 mV at tt, ringing at about 33 MHz and 28 MHz for about 100 ns.
* The input offset's mean ± 3 sigma (-6.12 mV to 6.01 mV against ±6 mV), for the reasons in the section Offset over mismatch.
* ``ccii_zx`` spread at ss_cold (0.69% on the schematic after pass 11, not run again since) against 0.25%. The conveyor's own Z/X row (``signoff/conveyor.toml``) is met, at 0.9956 to 0.9984.
* ``ccii_zx_frequency`` up to 30 MHz (27% to 64% against 2% on commit 271984e, not run again since), set by the input pairs' gate capacitance on X, which the offset target sizes.
* The common-mode margin is 46.8 deg at ff_hot and 47.3 deg at ff_cold, against a 55 deg aim (the row's limit is 45 deg; ``signoff run`` of commit eee9177).
* Headroom at 1.7 V (design bench ``headroom`` with ``--schematic`` at ss_cold and ss_hot, commit 67eba55 with the bench's device types corrected): the fold cascode ``xmp6`` keeps 1 mV to 34 mV at ss_hot, saturated but short of the 50 mV aim, and the fold sinks keep 53 mV at 0.2 V at ss_cold and 47 mV at ss_hot, where they carry the PMOS pair's current. The lvt pair's tails are off at 0.2 V by design. The DDCC keeps 52 mV and 68 mV and the output amplifier 74 mV and 56 mV at ss_cold and ss_hot. The output PMOS at 1.6 V, a rail device, reads -13 mV at ss_cold and -43 mV at ss_hot, and the ac bench at that output level holds 5 MHz. The output sink at 0.2 V, on its own bias leg since commit eee9177, keeps 126 mV and 91 mV (the same bench on that commit).
* The gain over mismatch (19.63 V/V to 20.38 V/V, 23 of 450 values outside, ``signoff run`` of commit eee9177).

Input stage and layout
----------------------

The input stage contains both conveyors and a resistor network of identical res_high_po units 2.85 um wide and 16.3 um long. Each R1 is five units in series from Z to VREF, and R2 is two parallel strings of four units, so G1 = 2·R1/R2 = 5 is a ratio of unit counts. The midpoints of the two R2 strings are joined and carry the conveyors' Miller capacitors.

The stage is drawn as two leaf cells, ``conveyor`` and ``input_network``, and a parent ``input_stage`` that places one conveyor, its mirror image and the network in the bay between them. ``layout/input_stage.py`` draws all three with klayout.db at build time. ``make gds`` writes each leaf into its own GDS under build/gds, and the parent is written only for its picture, ``doc/input_stage.png`` (``make plots``). No GDS is committed. The parent netlist ``spice/input_stage.spice`` instantiates the two conveyors and the network, whose subcircuit is in ``spice/input_network.spice``. It is included through the core, so every bench simulates the two extracted leaves joined by it.

Each conveyor brings its X force (the drains of the output cascodes) and X sense (the gates of both input pairs) out as separate pins, ``xf`` and ``xs``. Both risers come down onto R2's own terminal wire in the network, the sense riser between the heads of the two R2 strings and the force riser beside them, so the two meet only at R2's head. A loop bench can therefore open each conveyor at ``xs`` in the extracted netlist. The Z risers land on the R1 wires in the same way, and the network carries the risers of the shared nets (``xm``, ``vref``, ``vss``) up to the conveyors' tracks. No device of the conveyor uses ``vref``, which stays a pin of its netlist. The conveyor draws it as a piece of track at the stage's axis, where the network's VREF riser lands. Every wire of the stage belongs to a leaf, and the parent only places them.

The conveyor's groups are listed in one table, ``CONVEYOR_GROUPS``, and placed in two rows by ``LOWER`` and ``UPPER``. Every group has its own guard ring and a tap strip between each two of its rows. Every row of fingered devices ends in a dummy at both sides, and the single-finger bias and power-down devices stand side by side without dummies. Each device's finger width, length and finger count are given once in the table. The matched groups are drawn as follows.

.. list-table:: Matched groups of the conveyor
   :header-rows: 1

   * - Group
     - Matched devices
     - Arrangement
     - Other rows of the group
   * - ``input_nmos``
     - MN1, MN2
     - ABBA over BAAB
     -
   * - ``input_pmos``
     - MP1, MP2
     - one ABBA row
     -
   * - ``load``
     - MP3, MP4
     - AB, BA, BA and AB in four strips side by side, two finger pairs each
     -
   * - ``sink``
     - MN3, MN4
     - ABBA
     - MN5, MN6, MF
   * - ``output_pmos``
     - MOP, MZP
     - ABBAA over BAABB, five finger pairs of each
     - MPR
   * - ``output_cascode_pmos``
     - MOPC, MZPC
     - rows in the order ABBA, five fingers a row
     - MCP, MRP
   * - ``output_nmos``
     - MON, MZN
     - ABBAA over BAABB
     - MC, MTA, MTB, MCND, MMS, MDAB
   * - ``output_cascode_nmos``
     - MONC, MZNC
     - rows in the order ABBA, three fingers and then two
     - MCN, MRN

The copy-drain replicas and the class-AB control devices stand in their own rows of the group that holds the devices they track, inside the same ring. MOP with MZP and MON with MZN have five finger pairs each, which two rows cannot share evenly, so each quad is centred across the rows and 0.2 rows apart in height. MONC and MZNC have five fingers each, and their ABBA rows leave a centroid offset of 0.2 rows.

MCR (nfet_01v8_lvt 10/1) has its body on its source ``cr`` and is drawn alone in ``cascode_reference``. The group's p-tap ring is ``cr``, and it stands in its own isolated p-well, a deep n-well whose n-well ring is tapped to VDD. The n-well ring reaches 0.45 um outside the deep n-well and 1.08 um inside it, and the cell's edge lies 3.9 um outside the deep n-well. With groups placed 2 um apart, no other group's n-well comes within the 4.5 um that Magic's rules ask. Magic extracts MCR's body on ``cr``, and LVS matches it. The compensation group holds XRZ as one 16.3 um unit and XRX as one 8 um unit between two dummy units.

.. list-table:: Cells of the input stage (bounding boxes printed by ``layout/input_stage.py`` on commit 67eba55)
   :header-rows: 1

   * - Cell
     - Pins
     - Size (um)
     - Area (um2)
   * - conveyor
     - vdd vss y xf xs xm z vref nb pb pd pdb
     - 319.9 x 157.7
     - 50,461
   * - input_network
     - vss zp zn xp xn vref xm
     - 69.2 x 41.9
     - 2,899
   * - input_stage
     - vdd vss yp yn zp zn xp xn vref nb pb pd pdb
     - 639.1 x 157.7
     - 100,796

The leaves' boxes overlap in the stage, because each conveyor's box contains the bay in which the network sits and the shared tracks run 0.4 um past the axis to meet their mirror. The network's box includes its risers into the channel. KLayout's deck found no error in the whole stage either (scratch run on the ``make plots`` GDS of commit c96771e, before MOP, the common-mode Miller capacitor and XRX were resized, which was not repeated).

Each leaf is signed off alone by its own configuration of kind analog, and ``signoff/input_stage.toml`` lists both leaves and holds G1 on them together with ``benches/g1.sp``. The 1.5% gain budget is shared as 0.35% for the resistor ratios at 3 sigma, 0.5% for the conveyor's X-to-Z copy and 0.4% for the conveyor's X resistance, and each leaf's row takes its own share. The conveyor row (``benches/conveyor_zx.sp``) reads the Z/X current gain with Y at 0.9 V ± 17.5 mV and X returned to VREF through 2 kohm, half of R2, and the network row (``benches/network_ratio.sp``) reads (R1_P + R1_N)/R2 at full-scale levels.

.. list-table:: Sign-off of the input stage, CI run of commit 658bede, extracted layouts (capacitance only)
   :header-rows: 1

   * - Configuration
     - Checks
     - Row and limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``signoff/conveyor.toml``
     - DRC clean, LVS 61 devices and 12 ports, 3,886 fF of wiring
     - Z/X current gain, 0.995 to 1.005
     - 0.99567
     - 0.99843
     - 0.99562
     - 0.99557
     - 0.99564
   * - ``signoff/input_network.toml``
     - DRC clean, LVS 18 devices and 7 ports, 91 fF of wiring
     - (R1_P + R1_N)/R2, 4.9825 to 5.0175
     - 5.000
     - 5.000
     - 5.000
     - 5.000
     - 5.000
   * - ``signoff/input_stage.toml``
     - both leaves as above
     - G1, 4.925 to 5.075
     - 4.9720
     - 4.9776
     - 4.9651
     - 4.9718
     - 4.9554

DRC clean means no error in KLayout's deck or in Magic's rules. All three runs end SIGNOFF PASS. The network's planted layout fault ``network_wire`` lands the r1p2 wire on unit 8 in place of unit 7, and LVS of the network catches it (five resistors against four after merging, and a resistor end too many on ``xm``). The schematic of the leaves was not run through these two configurations on the present circuit.

The whole-macro benches simulate the same leaves. In the same CI run the dcgain row reads a gain of 19.851 V/V to 20.232 V/V over its levels and corners with the conveyor and the network as extracted by Magic. What the leaves leave out is the capacitance between shapes of different leaves, which is not extracted. The wire resistance outside the Kelvin sense is about 1 ohm at each end of R2 by hand count (-0.05% of G1), which capacitance-only extraction does not show.

Failures
~~~~~~~~

* Vias at strap ends had 0.055 um of enclosure on every side, against 0.085 um on two adjacent sides. Straps now run 0.16 um past their last via.
* P diffusion 33 um wide was more than 15 um from an n-tap (latch-up rule). Tap strips now run between rows, and the tall fingers of the fold sources sit in narrow strips with a tap column between each two.
* The fold sources' strips first had AB and BA rows whose straps took their nets in the order each row met them, so the ft1 strap of one strip ran at the height of the ft2 strap of the next and shorted them (LVS, one PMOS short). A group drawn in strips now puts each net's strap at one height in every strip.
* A riser slot count rounded down put the vdd and pd risers on one x, which DRC passed and LVS caught as a short.
* Gate bars that covered only their own device's fingers left gates open, and five fingers per letter put drains on the wrong columns. Bars span all fingers, and every letter has an even count.
* Dummy devices are dropped by LVS only with every terminal on one net, so resistor dummies tie both heads to VSS and transistor dummies tie to a neighbouring net.
* Swapping units between the two R2 strings is invisible to LVS, so the planted layout fault crosses from R1 into the network's midpoint instead.
* In the first split the parent cell drew the track runs between the conveyors and the risers onto the network itself, so neither leaf held them. The extracted leaves lacked about 330 fF, 40 fF of it on each X node, and the model bench at tt read the front end's pole 5% high (12.80 MHz against 12.16 MHz, on commit c05e0f4). The leaves now draw those wires.

DDCC
----

Pair A (Y1, Y2) and pair B (Y3, X) are nfet_01v8_lvt devices of 48 um² (24/2), each pair on one 20 uA tail with 10 kohm of degeneration in each source leg and a 0.1 pF MIM capacitor between the two sources. Both pairs fold into one load of 35 uA PMOS sources (49.5/5.66), PMOS cascodes and a cascoded 11.3/2.83 NMOS mirror, whose output ``go`` drives the X stage and the Z copy. The X stage and the Z copy are identical cascoded stages at 50 uA (PMOS 80/2 under a 36/0.5 cascode, NMOS 160/4 under a 6/0.5 cascode), and the Z copy is 0.75% larger in both halves, so the quiescent Z current stays zero and the macro's gain is centred over the common-mode range. The X and Z cascodes have their own gate bias (``vcx``), above the fold cascodes' ``vcp``, which shares the 0.62 V between VDD and the highest X (1.08 V) between the PMOS and its cascode. Each lvt input device has its body tied to its own source, because pair B follows X while pair A stays at VREF and a grounded body gives a square-law X error near 1%. A drawn DDCC must therefore place each of these devices in its own isolated p-well.

The DDCC's compensation is taken at ``go``, the only high-impedance node of its loop. ``go`` drives the X stage and the Z copy alike, so its capacitance (1.6 pF of the two PMOS gates and the 0.2 pF MIM capacitor ``xcc`` to VDD) sets the dominant pole without putting any current into X that the Z copy does not also deliver. No capacitor is placed on X. The source capacitors add a zero near 80 MHz to each pair's transconductance, which leads the X node pole of R3 with the drain loads of X. Both pairs carry them, so Y and X see the same transconductance at every frequency. The DDCC draws 208 uA at tt (block scratch bench ``current``, commit 2e40569).

.. list-table:: DDCC figures on commit 2e40569, schematic DDCC (Z/X from ``signoff sim benches/design.toml ddcc_zx``, margin from the ``stability`` bench with the extracted input stage, X-loop figures from a scratch block deck with an ideal front end)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Z/X current gain, X from 0.72 V to 1.08 V
     - 1.0081 to 1.0089
     - 1.0081 to 1.0093
     - 1.0083 to 1.0092
     - 1.0079 to 1.0089
     - 1.0080 to 1.0087
   * - Z/X deviation from 100 kHz up to 30 MHz, worst of X = 0.72 V, VREF, 1.08 V (%)
     - 1.21
     - 1.60
     - 1.87
     - 0.85
     - 0.97
   * - X loop phase margin, ddcc_pm_deg (deg)
     - 65.9
     - 66.3
     - 66.7
     - 65.0
     - 65.3
   * - Y-to-X -3 dB bandwidth at X = 1.07 V, VREF, 0.72 V (MHz, scratch)
     - 31, 42, 23
     - 24, 39, 16
     - 34, 45, 27
     - 33, 43, 26
     - 40, 47, 36

The Z/X flatness is set by R3 with the capacitance of the X node that the Z copy does not see (the cascode drains, the 10 fF wire and the pair B gate), about 80 fF. The X transfer error of ddcc_zx is a bow even in the input (-0.68 mV at ±0.18 V at ss_hot), set by the output conductance of pair B's tail, whose common mode follows X. It cancels in a full-scale gain.

The least margin of a DDCC device beyond its saturation voltage over the full-scale range at 1.7 V is 52 mV at ss_cold and 68 mV at ss_hot (design bench ``headroom`` on commit 2e40569, schematic). The least margins are the X-stage PMOS and the fold sources at ss_cold.

The planted fault ``tests/faults/ddcc_miller.patch`` draws ``xcc`` 40 um square, 3.2 pF in place of 0.2 pF. On a patched scratch copy of commit 2e40569 the DDCC's loop crosses over at 8.5 MHz in place of 22.7 MHz at tt (scratch block deck), and the ac bench reads 4.57 MHz to 4.94 MHz at tt against 5.41 MHz to 6.06 MHz unpatched, and 6.61 MHz to 7.07 MHz at ff_hot.

Failures
~~~~~~~~

* The gate and source of the PMOS fold cascodes were swapped in the first netlist, so X sat at 1.66 V. The pin order was corrected.
* Undegenerated weak-inversion pairs were fully steered at ±175 mV, the loop gain collapsed and the X error reached 3.8%. Degeneration fixed it.
* A fold mirror that shared its cascode bias with the X sinks could not pull its output below about 0.46 V at ss_cold. The fold mirror has its own, lower cascode bias.
* The first cut split each pair's tail into two 5 uA sources, and fold PMOS devices of 2% mismatch at 15 uA were referred through the small gm of the degenerated pair. Its X-loop offset sigma was 10.8 mV over 30 samples. One tail per pair with split degeneration cut it to 1.86 mV.
* The Miller capacitor (0.39 pF with 25 kohm) returned to X, so the X stage supplied its current and the Z copy copied it. Z/X read 1.010 at 1 MHz, 1.19 at 10 MHz and 1.45 at 30 MHz at tt (scratch block deck on commit a030d57). The capacitor was moved to ``go``.
* With only the ``go`` node capacitance the X loop had 15 deg at tt (scratch block deck). The fold cascodes carried only 5 uA, the 120/1.5 X cascode put 0.8 pF on its own source, and the 48/2 pair B gate loaded X, which put poles near the 22 MHz crossover. Fold sources of 35 uA on 35/4 devices, shorter X cascodes, 24/2 input devices and an 8/2 mirror raised the margin step by step to 52 deg at tt, and the source capacitors to 62 deg.
* A 30 uA X stage had a 20.6 uA sink at ss_cold (design bench ``headroom``), because the bias is 22% low there, so at X = 0.72 V, with about 15 uA in R3, its PMOS was left with about 5 uA. The X stage and Z copy run at 50 uA, which leaves 19 uA there.
* The X-stage PMOS was within 20 mV of saturation at X = 1.07 V at ss_cold. A lower cascode gate gave it 70 mV, but the 40/1 cascode then had 78 mV at ss_hot and Z/X rose 3.5% by 30 MHz at X = 1.07 V, because a cascode near triode couples its source capacitance to X. A wider cascode made it worse (60/1 gave 5.6%). The 36/0.5 and 6/0.5 cascodes, and the separate ``vcx`` bias, keep both devices saturated and Z/X within 2%.
* The current source of ``vcp`` (an nb mirror) was 46 mV into triode at ss_hot under the lowered gate. It is a copy of the low-density tail bias (32/4 on ``nt``).
* A 25 kohm resistor in series with ``xcc`` gave 3 deg to 4 deg more at ss_hot and ff_cold (scratch block deck). It was dropped, because the margin without it stays above 65 deg.
* A sixth gain-mismatch pass on the former DDCC degenerated the X stage and Z copy with 2 kohm each. The Z/X copy sigma fell from 0.56% to 0.28%, but the gain over 30 samples still read 19.52 to 20.49 V/V and the bandwidth at ss_cold fell from 5.30 MHz to 5.21 MHz (scratch runs on commit c00e793), so the change was not kept.

Output amplifier
----------------

The output amplifier has a folded-cascode first stage with an nfet_01v8_lvt pair (6/0.5) on a 60 uA tail and a pfet_01v8 output device (320/0.5) that runs in weak inversion, so it keeps some gain with 0.1 V across it at OUT = 1.6 V and VDD = 1.7 V. The tail has its own low-density bias (10 uA into a 16/2 diode), so its saturation voltage stays under the pair at ss_hot. A sink of about 200 uA (400/2; 203 uA at tt with OUT at VREF, scratch operating point on commit eee9177, against 224 uA for the former 80/2 on nb) sets the falling slew into 2 pF and C4. It has a bias leg of its own, a 10 uA pb copy into a 20/2 diode at a fifth of the nb density, so its VDSAT stays under 0.2 V and OUT at the bottom of its swing reaches no bias that the conveyors and the DDCC share. Miller compensation is 1.07 pF with a 2.4 kohm nulling resistor, so the tail slews the Miller capacitor at about 56 V/us. The output amplifier drew 309 uA at tt (block scratch bench ``current``, commit 2e40569), and the sink's bias leg adds 10 uA.

C4 (0.42 pF, 14.4 um square) across R4 sets the macro's bandwidth. Because the DDCC's Z output is a current source, the output loop's feedback factor is close to 1 at high frequency. At OUT = VREF the loop crosses over at 4.6 to 5.1 times the R4·C4 pole of the same corner. At the ends of the swing the crossover falls to 2.0 to 3.8 times, least at OUT = 1.6 V at ss_hot (14 MHz), where the output PMOS has 0.1 V across it.

.. list-table:: R4·C4 pole and output loop on commit 2e40569 (pole from a scratch deck of the R4 unit and C4, margin from the ``stability`` bench with the extracted input stage, crossover from the scratch block deck with an ideal front end)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - C4 (pF)
     - 0.423
     - 0.478
     - 0.478
     - 0.372
     - 0.372
   * - R4·C4 pole (MHz)
     - 9.40
     - 7.43
     - 7.05
     - 12.64
     - 11.99
   * - Output loop phase margin, opamp_pm_deg (deg)
     - 76.2
     - 81.6
     - 82.8
     - 69.6
     - 70.7
   * - Output loop crossover at OUT = 0.2 V, VREF, 1.6 V (MHz, scratch)
     - 34, 44, 41
     - 28, 34, 18
     - 24, 36, 14
     - 45, 58, 57
     - 37, 60, 58
   * - Bandwidth of DDCC, output amplifier, R4 and C4 with an ideal front end, OUT = 0.2 V to 1.6 V (MHz, scratch)
     - 9.0 to 10.5
     - 6.7 to 8.1
     - 6.5 to 8.2
     - 11.7 to 13.7
     - 11.8 to 13.5

The least margin of an inner device of the output amplifier is 74 mV at ss_cold and 56 mV at ss_hot (design bench ``headroom`` on commit 2e40569, schematic). The output PMOS at OUT = 1.6 V (-12 mV at ss_cold, -47 mV at ss_hot) is short of saturation at 1.7 V by the locked swing, and is judged by the bandwidth at that output level. The sink keeps 126 mV at ss_cold and 91 mV at ss_hot at OUT = 0.2 V (design bench ``headroom`` with ``--schematic`` on commit eee9177).

Failures
~~~~~~~~

* Plain Miller compensation with a 100 um wide output device put the second pole near 35 MHz and oscillated in the R4 ∥ C4 loop. A larger first-stage gm, a wider output device and a nulling resistor fixed it.
* A cascode (Ahuja) compensation reached 63 deg in small signal but settled into a 60 MHz oscillation after large steps. It was dropped.
* At ff_hot a falling step moved ``sum`` by 87 mV, beyond the linear range of a 16/0.5 pair, and the step overshot 38%. The 6/0.5 pair has stayed since.
* A 60 uA tail on the former 30 uA fold starved it and gave 26 deg. The fold now carries 40 uA, the pair half plus 10 uA.
* With C4 at 0.16 pF the R4·C4 pole sat near 25 MHz, so the bandwidth followed the front end's crossover and spread from 5.3 MHz (ss_cold) to 30 MHz (ff_hot). C4 is now 0.42 pF.
* The 40 uA tail slewed the 0.97 pF Miller capacitor at about 41 V/us, short of the 50 V/us to 60 V/us that a full-scale step in 250 ns needs, and the 150 uA sink left little for the currents of C4 and R4 on a falling step. The tail is 60 uA and the sink 190 uA.
* A 0.58 pF Miller capacitor with the 60 uA tail crossed over at 100 MHz with 31 deg at ff_cold, and a 4.5 kohm nulling resistor with 1.07 pF gave 22 deg, because the loop gain flattens above its zero. 1.07 pF with 2.4 kohm gives 69.6 deg or more in the stability bench.
* The 200/0.5 output device crossed over at 12.5 MHz at OUT = 1.6 V at ss_hot. A 320/0.5 device raised the block bandwidth there from 6.35 MHz to 6.57 MHz (scratch block deck). The output device is still short of saturation there.
* The 60 uA tail on nb had 5 mV of margin at ss_hot with the input common mode at VREF, because its gate copies the nb density. The tail bias is a separate 16/2 diode at a fifth of that density.
* The cascode bias of the folded mirror left 31 mV across the mirror at ss_cold. A 2/4 diode in place of 2/2 raised it to 74 mV.
* With OUT near 0.2 V the 80/2 sink on nb left saturation: at ff_hot and -35 mV its VDS was 0.204 V against a VDSAT of 0.267 V (scratch operating point). Its gate-drain capacitance and conductance coupled OUT into nb, which biases every conveyor, the DDCC and the output amplifier, and closed a second loop from OUT through the conveyors' bias currents, Z, the DDCC and the output amplifier back to OUT, whose resonance showed in every loop's return ratio. The stability bench then held OUT at VREF, opened the conveyors only as a pair and read the first falling crossing, so it passed. Read at OUT near 0.2 V, VREF and 1.6 V, each conveyor opened on its own side at full scale and the least margin taken over every crossing (commit 10ab912, ``signoff sim`` of the stability bench at five corners), the conveyor loop read 26.3 deg, the DDCC 35.0 deg and the output amplifier 39.0 deg at ff_hot, and the conveyor loop 31.1 deg to 41.7 deg at the other corners. The first attempt held: the sink became 400/2 on a bias leg of its own at a fifth of the nb density (commit eee9177), and the same bench reads at least 53.9 deg for each conveyor on its own side at full scale (ff_cold, 1.7 V, -35 mV), 58.2 deg for the DDCC and 63.0 deg for the output amplifier at every output level, while the conveyors' common-mode loop with OUT at VREF stays the least, 46.8 deg at ff_hot and 0.7 V (``signoff run`` of the models configuration on commit eee9177, extracted conveyor and network). With OUT near 0.2 V the bandwidth at ss_cold fell by up to 0.43 MHz, where the second loop had lifted it (the CI run of commit de92cbd against ``signoff sim`` of the ac bench at ss_cold on commit eee9177).
* A block bench with an assumed 0.3 pF on the inverting input read 61 deg, and a bench with a real DDCC read 73 deg at the first 0 dB crossing, which lay in a notch of the loop gain. The stability bench opens the loop by double injection in the whole signal path.

Bandwidth and settling of the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro's bandwidth with the present conveyors was read by a scratch copy of the ac bench with the differential input at -35 mV, 0 and +35 mV (OUT near 0.2 V, VREF and 1.6 V) and the common mode at 0.2 V, 0.9 V and VDD - 0.2 V. Full-scale steps (-35 mV to +35 mV and back) and 20 mV steps were run on the core in a scratch transient deck at common modes of 0.35 V, 0.9 V and 1.4 V. All of these simulate the extracted input stage and the other blocks from their schematics, on commit 2e40569.

.. list-table:: Macro figures on commit 2e40569 (bandwidth and full-scale settling scratch, top bench as named)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Bandwidth at OUT near 0.2 V (MHz)
     - 5.24 to 5.85
     - 3.72 to 3.95
     - 4.33 to 4.43
     - 7.27 to 8.37
     - 8.40 to 9.06
   * - Bandwidth at OUT near VREF (MHz)
     - 5.41 to 5.97
     - 3.95 to 4.15
     - 4.31 to 4.43
     - 7.50 to 8.53
     - 8.04 to 8.72
   * - Bandwidth at OUT near 1.6 V (MHz)
     - 5.17 to 5.72
     - 3.71 to 3.92
     - 4.19 to 4.28
     - 7.10 to 8.07
     - 7.86 to 8.55
   * - Full-scale step settling to 1% at 0.35 V common mode (ns)
     - 146
     - 204
     - 178
     - 107
     - 94
   * - Full-scale step settling to 1% at 1.4 V common mode (ns)
     - 175
     - 226
     - 192
     - 260
     - 113
   * - 20 mV step settling to 1%, top bench (ns)
     - 95.5, 107.8
     - 115.4, 125.0
     - 117.6, 122.2
     - 84.9, 99.1
     - 74.3, 81.6
   * - Overshoot of the 20 mV steps, top bench (%)
     - 0.00, 0.00
     - 0.10, 0.00
     - 0.03, 0.00
     - 0.01, 0.01
     - 0.00, 0.00

The top bench reads a supply current of 1.14 mA at tt in normal mode. The bandwidth misses the specification's 5 MHz at both slow corners, and the target of 5.5 MHz at those corners and at OUT near 1.6 V at tt, and it spreads by 2.4 times against R·C's 1.8 times. The DDCC, output amplifier, R4 and C4 alone give 6.5 MHz or more at every corner and output level (block table above), so the rest of the loss comes from the conveyors, whose loops are not yet placed at four times the R4·C4 pole. Every step at 0.35 V and 0.9 V common mode settles within 250 ns at every corner. At 1.4 V common mode the rising edges settle last (260 ns for the full-scale step and 346 ns for a 20 mV step at ff_cold), because OUT creeps by about 10 mV/us for microseconds after them. The DDCC's inputs sit within 87.5 mV of VREF whatever the input common mode, so a creep that appears at one common mode only comes from the conveyors.

Test matrix
-----------

The input, short, inject and ATB switches are nfet_01v8_lvt devices beside short pfet_01v8 devices. The normal switch (lvt 21/0.35 beside pfet 28/0.15) is 1.58 kohm at its worst common mode at ss_cold (1.01 V). Each switch has a driver that builds its gate phases from nand(enable, delayed enable), so a gate opens at once and closes only after a delay chain. With the routed register the least break at a reset or an ATB change is 4.0 ns, at ff_hot (section Test register). The inject divider is four 10 kohm units in parallel above the tap and eleven below it, with a 24/0.25 foot switch (47 ohm), on only in the two inject modes (7.9 uA from VREF). Its step is VREF/45 by unit count, and inject_gain reads -0.04% to -0.06% over the corners (CI run of commit 9ea4782). The OUT clamp is an NMOS that conducts while bias-good is low. The other figures of this paragraph come from block scratch decks at the four corners.

Failures
~~~~~~~~

* The first normal switch (lvt 6/0.15 beside pfet 12/0.15) measured 5.5 kohm at 0.98 V at ss_cold, because neither device conducts well there and the short lvt device has a higher threshold. A length sweep showed l=0.35 conducts best at the handover.
* A skewed two-inverter driver gave no break (-0.01 ns at tt), because a weak edge still crossed 10% within the other switch's turn-off. The nand driver with a delay chain replaced it.
* A 4/0.5 divider foot left 0.51 mV across it (-0.057%). A 6/0.25 foot brought it to 0.02%, but on the new 112.5 kohm string it would add 0.18%, so the foot is 24/0.25.

Test register
-------------

The register is synthesised by Yosys into 32 sky130_fd_sc_hd cells (6 dfrtp_1, 6 dfrtn_1, 10 mux2_1 and 10 gates) and then placed and routed by the kit's stock OpenROAD flow (``flow/run.sh``, ``make flow``) with a 20 MHz test clock, timed at the slow corner for setup and at the fast corner for hold. The flow adds a clock tree of three clkbuf_8, five hold buffers and buffers on every port, 51 cells in all. ``make routed`` reads the routed netlist back through Yosys and ``tools/yosys_to_spice.py`` writes it out as a SPICE subcircuit of kit cells with the power pins wired, and the top and matrix benches simulate that netlist. The Icarus bench ``tests/logic`` checks the RTL and the synthesised netlist with the kit's cell models, and the ``logic`` and ``flow`` benches print its failures, unknown outputs, routing violations and slacks (figures in the datasheet).

The register breaks only the input enables. An ATB change (01 to 10) and a RESET_N from a test mode swap two enables on one edge, and the switch drivers make the break there. The matrix bench simulates the test matrix with the routed register through every write, ATB change and reset of a 17-step sequence (``tools/register_writes.py`` writes its sources) and prints the time from one switch opening to the next closing. A switch counts as closed once its n gate is 0.3 V above VSS or its p gate 0.3 V below VDD. The least break, always at a reset or an ATB change, is 4.33 ns at tt, 5.35 ns at ss_cold, 6.25 ns at ss_hot and 4.04 ns at ff_hot, and a register write breaks for 29 ns to 31 ns, half a clock period plus the drivers' delay (matrix bench, CI run of commit 3390d2d).

Failures
~~~~~~~~

* Mapped cells had no pin directions, so Yosys reported every output as undriven. The synthesis script reads the Liberty file with ``read_liberty -lib`` first.
* Part selects inside ``always_comb`` drew warnings from Icarus, so the decode is written as continuous assignments.
* In the top bench at ff_hot the synthesised register took none of the writes, and the matrix bench on the same netlist saw 6 of its 14 switch changes. This looked like a hold race in the shift chain, but it was the simulator's step control. With a 1 ns or 2 ns step limit and ngspice's default truncation-error tolerance (trtol 7) the steps across an SCLK edge were 0.15 ns to 0.2 ns long, so the first stage's clock-to-Q of 159 ps was lost and the second stage seemed to take the new value on the same edge. Run with 20 ps steps, the Yosys netlist and the routed one both take the first write at ff_hot, and the routed netlist shows the second stage's D moving 247 ps after its clock. With trtol=1 the bench's own step limit gives the 20 ps edge times within 12 ps (scratch runs on commit f624d1b). The top and matrix benches now set trtol=1, which makes the top bench about twice as slow, and both simulate the routed netlist.
* With the top bench's step limit and the default tolerance, the routed netlist still took one write of the matrix bench wrongly at ff_hot (13 of 14 changes), which trtol=1 also mends.
* Icarus treats the RTL's asynchronous reset as an edge, so a RESET_N held low from time 0 never cleared the RTL in the logic bench. The benches drive RESET_N unknown at first and low at 1 ns.

CMRR breakdown
--------------

The design bench ``cmrr_breakdown`` prints, for every sample, each conveyor's Y-to-X offset and each Z current at 0.2 V, at the handover near 0.7 V and at VDD - 0.2 V. On commit 9ca29ca the worst CMRR sample (50.56 dB, sample 22) had a difference of the two conveyors' offsets that fell from 5.63 mV at 0.2 V to 4.43 mV at 0.7 V and 1.93 mV at 1.6 V. The drift is spread over the whole range, not only the handover, and it accounts for most of the 83 mV spread of OUT. Both Z currents move together, from about -2 uA to +4 uA, in every sample, so the copies add little. The conveyors' Y-to-X offsets dominate, which the input pairs' area sets. With the extracted input stage the worst of 30 samples gives 54.4 dB (CI run of commit 9ea4782). The same design bench run on commit 9ea4782 (``make design``, tt, 30 samples, schematic conveyors) gives Y-to-X offset sigmas of 1.0 to 1.5 mV for each conveyor at each of the three points, Z current sigmas near 0.5 uA with both currents again moving together (about -2.3 to -0.2 uA at 0.2 V, +1.2 to +3.9 uA at VDD - 0.2 V), and an OUT sigma of 40 to 44 mV at each point, so the offsets still dominate.

Margins seen in the datasheet runs
----------------------------------

The items below were seen on the previous conveyor, with its quasi-floating MON gate. On the class-AB conveyor the small-signal CMRR at 0.9 V reads 59.1 dB in the worst of 30 samples (cmrr_local row, CI run of commit 658bede), and the headroom of the DDCC and the output amplifier is given in their sections.

* The small-signal CMRR at 0.9 V falls below 50 dB in 7 of 30 samples, 41.1 dB worst at 1 kHz and 35.6 dB at 5 MHz, against 112 dB without mismatch (design bench ``cmrr_frequency`` at tt with 30 samples on commit 1e4aea5, schematic). The DC CMRR row divides the span of the range by the spread of OUT over it and reads 54.4 dB worst, because the conveyors' offsets drift unevenly over the range. A droop near 0.9 V sees the local slope, so the datasheet gives both.
* Three devices sit at the edge of saturation at 1.7 V (design bench ``headroom`` at ss_cold and ss_hot on commit 1e4aea5, schematic): the conveyor's PMOS tail keeps 2 mV of margin at ss_cold with the common mode at 1.5 V, the DDCC's X-stage PMOS 18 mV at ss_cold, and the output amplifier's sink is 22 mV into triode at ss_hot with OUT at 0.2 V. No row fails on them.

Behavioural model
-----------------

The Verilog-A model, its bench and its three attempts at the bandwidth row are described in ``doc/model.rst``.

Area
----

.. list-table:: Area of each block (input stage from its layout, the rest estimated from device footprints with overhead)
   :header-rows: 1

   * - Block
     - Area (um2)
   * - input stage, drawn (both conveyors, R1, R2, Miller capacitors)
     - 70,182
   * - DDCC
     - 14,500
   * - inject divider
     - 7,600
   * - R3, R4, C4 and the hold inverter
     - 2,800
   * - output amplifier
     - 2,700
   * - bias, with the 0.8 pF delay capacitor
     - 1,600
   * - switches, drivers, clamp and ATB resistor
     - 1,400
   * - test register, 478 um2 of cells at 70% density
     - 680

The estimates take a MOSFET as nf·(L + 0.58)·(W/nf + 0.36) um2 times 2.5, a res_high_po unit as (w + 1.4)·(l + 3) times 1.3 and a MIM as (w + 1)·(l + 1) times 1.2 (scratch script). The step divider went from 45 units of 2.85 x 174 um (about 44,000 um2) to four 10 kohm units in parallel above the tap and eleven below it, which keep VREF/45 exact by unit count with a 0.07% sigma (200 samples, scratch) and 7.9 uA from VREF in the inject modes.

Benches
-------

* The first stability bench opened both conveyors with an L-C break and injected into one at a time. The other conveyor's X was then open-loop, so each side saw R2 into a high-impedance node and read -89 deg to -4 deg. The loops are now opened by a series voltage source and a shunt current source at each sense gate and the two injections are combined. With no differential input the two conveyors are opened together, in phase for the common-mode loop and in antiphase for the differential loop. At full scale they sit at different operating points, where a pair opening is no return ratio, so each is opened alone on its own side.
* Whole-amplifier DC sweeps that stepped the differential input inside the common-mode sweep needed about 1,100 Newton iterations a point. Sweeping the common mode inside the differential step halves that.
* A DC sweep under signoff's settings restarts every point from gmin stepping, so the 71-point gain sweep took up to 330 s and the CMRR sweep 145 s a sample. dcgain, gain_mc and cmrr now ramp the common mode at 10 mV/us (25 mV/us for gain_mc) in a transient and read OUT at each common mode. The ramp gives the gain of the DC sweep within 0.03% at tt and 0.06% at ss_cold.
* While the stage was one drawn cell, the stability bench read the conveyor loops from the closed-loop response H = V(X)/V(Y) as H/(1 - H), which read up to 27 degrees above double injection. With the conveyor and the network drawn as separate leaves, the bench opens both conveyors at their sense pins by double injection on the extracted leaves, in common and in differential mode. On the extracted leaves this costs about four times the simulation time of the closed-loop estimate, because every AC run solves its own operating point.
* The DDCC and output-amplifier loops, whose inputs sit near VREF whatever the input common mode, and the conveyor with the test bus on, are read at 0.2 V, 0.9 V and VDD - 0.2 V of common mode rather than at every 0.1 V. There every loop is read with OUT near 0.2 V, VREF and 1.6 V (differential input -35 mV, 0 and +35 mV). Each figure is the least margin over every unity-gain crossing from 100 kHz to 1 GHz, so a second crossing near a resonance counts.
* Under the shared harness the noise figure halved, because vdiff is half the differential input. The bench prints twice the input noise.
* The powerdown bench now drops the normal enable with power-down, as the register does.
* The ac bench runs every common mode at OUT near VREF, 0.2 V and 1.6 V (vdiff of 0, -17.5 mV and +17.5 mV), and a copy of R4 and C4 alone beside the core prints that corner's own R4 C4 pole (``rc_pole_mhz``), the resistor units' own capacitance included. signoff runs each corner alone, so the ratio of the bandwidth between the highest and the lowest corner is read from the run's table.
* The fullscale bench steps vdiff from -17.5 mV to +17.5 mV and back at 0.35 V and 1.4 V common mode and holds each level 3 us, so a tail after a large step shows in the settling figure, which ``tools/settling.py`` reads from both records.
* The cmrr_ac bench reads the small-signal CMRR at 0.9 V and 1 kHz from two AC runs, one with the common mode driven and one with the differential input, in each mismatch sample.
* The top bench was trimmed from 15 us to 11.5 us with the same supply ramp, writes and steps: power-down is written at 1.55 us, shorted mode at 2.55 us and normal mode at 6.55 us, and the 20 mV steps come at 8.5 us and 10 us. A 10 ns step limit in place of 2 ns saved only 6% (trtol=1 sets the steps), so the limit stays. The matrix bench's mode changes are 0.5 us apart (9.5 us in all), and the start-up bench limits its step to 20 ns plus a ten-thousandth of the ramp, which reads the same start times at ss_cold (3.41 us and 3.554 us against 3.41 us and 3.555 us) in a quarter of the time.

CPU budget
~~~~~~~~~~

The budget below is the run time of each bench summed over its runs in the sign-off run of the models configuration on commit 0df95a4 (pass 12, C4 at 0.32 pF) (``signoff run``, eight runs at a time on eight cores, so each run is slower than alone). The whole run took 39 minutes, 31 of them for the rows and 8 for the three planted faults, which is over the 25 minutes aimed at. The CI run of commit 658bede took 47 minutes in all, 32 of them for the rows of the models configuration and 12 for its faults. The ``signoff run`` of the models configuration on commit eee9177, whose stability bench reads every loop at three output levels, took 78 minutes, 61 of them for the rows and 17 for the faults. The analog configurations of the input stage's leaves take about a minute together.

.. list-table:: Run time of each bench, five corners and 30 mismatch samples
   :header-rows: 1

   * - Bench
     - Minutes
     - Longest run
   * - stability
     - 39.5
     - 8.7 min at ff_cold
   * - top
     - 37.3
     - 8.7 min at ff_cold
   * - offset (30 samples)
     - 34.3
     - 1.6 min
   * - matrix
     - 26.9
     - 5.5 min at ss_cold
   * - ac
     - 24.3
     - 5.9 min at ff_cold
   * - cmrr (30 samples)
     - 19.2
     - 0.8 min
   * - gain_mc (30 samples)
     - 17.9
     - 0.7 min
   * - startup (two ramps)
     - 12.0
     - 2.0 min at ss_hot with the 1 ms ramp
   * - fullscale
     - 8.2
     - 1.7 min at ss_hot
   * - cmrr_ac (30 samples)
     - 6.1
     - 0.3 min
   * - model
     - 6.0
     - 1.4 min at ff_cold
   * - cmstep, dcgain, powerdown, inject, noise
     - 14.2
     - 1.0 min
   * - total
     - 246
     -

The offset bench solves six operating points a sample, each through gmin stepping on the extracted leaves, and the stability bench 128 to 136 AC runs a corner (two for each of its 64 to 68 loops), each with its own operating point, which took 25 to 31 minutes a corner, eight runs at a time, in the ``signoff run`` of commit eee9177. The stability bench has a 60-minute limit. Those two are where the next minutes can come from.


.. include:: crossings.rst
