Design notes
============

These notes record how each block of IndRailSense was sized, the figures of the design benches that set the sizes, and every design failure met on the way with its cause and fix. All figures come from the schematic (SPICE netlists with junction areas and estimated wire loads), because no block is drawn yet. A figure that names a sign-off bench, a design bench or a CI run can be made again from the repository. A figure marked as from a scratch deck, and every figure in the failure lists that names no bench, comes from block-level scratch decks run while sizing, which are not kept in the repository.

Bias reference
--------------

The reference is a beta multiplier with a ratio of 5 between its two NMOS devices and a source resistor of five signal units (about 10 kohm). Its two diode devices are the distributed references of every block: ``nb`` is the gate of an nfet_01v8 4/2 carrying the unit current and ``pb`` the gate of a pfet_01v8 20/1 carrying the same current. A weak PMOS pulls a start-up node high while ``nb`` is low and kicks ``pb`` down, and it is overridden once ``nb`` rises. Power-down pulls ``nb`` to VSS and ``pb`` to VDD and grounds the start-up node. Bias-good compares one unit current against a sub-microamp pull-up and is buffered by one inverter.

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

* The first bias-good threshold device, an nfet_01v8 0.42/20 with its gate at VDD, has no valid model bin at the slow corner (BSIM4 stops with a negative Pclm), so the operating point failed at ss_cold and ss_hot. The comparator was turned round: a one-unit NMOS mirror now pulls the sense node down against a pfet_01v8 0.42/20, which has a valid bin.
* The start-up bench read a 20 us start time at ff_hot because trapezoidal integration rang on the supply current of the bias, alternating by 12 uA at every time step. The start-up and top benches now use Gear integration.

Conveyor
--------

Each conveyor is a CCII+ with an nfet_01v8_lvt pair (120/1, 120 um²) beside a pfet_01v8 pair (560/0.25, 140 um²) that sits in its own well tied to its sources. The two pairs share one 30 uA tail. A tail switch steers the PMOS tail into the lvt tail above about 0.75 V, so the summed weak-inversion gm, and with it the loop crossover, stays nearly flat over the input range. A folded cascode sums the two pairs into the node ``drive``, which drives the gate of MOP directly. A half-size replica of MOP, subtracted from 30 uA, feeds the diode that sets the gate of MON, so both output devices keep a quiescent current of about 10 uA when either pair is cut off. The loop senses at ``xs`` and drives at ``xf``, and the two are joined at the R2 terminal. Cascoded copies of MOP and MON, with their drains held by replica stacks near 1.2 V and 0.6 V, deliver the Z current.

The plan asked for a Miller-compensated X loop. Three Miller arrangements were tried and all oscillated in common mode (see below), so the dominant pole is a 1.8 pF MIM capacitor from ``drive`` to VSS beside about 1 pF of gates. Each conveyor draws 191 uA to 199 uA over the corners (block scratch bench).

Z/X current gain
~~~~~~~~~~~~~~~~

The design bench ``ccii_zx`` sweeps Y, and with it X, from 0.18 V to VDD - 0.18 V with Z held at 0.9 V, and loads X with 4 kohm to Y ± 35 mV. It prints the current gain at each of 21 points and its worst deviation from 1.

.. list-table:: Worst Z/X error over the X range (ccii_zx, schematic)
   :header-rows: 1

   * - Sizing pass
     - ss_cold
     - ff_hot
     - Run
   * - first cut, MOP l=1 and MON l=4, Iq 20 uA
     - 1.38%
     - 3.25%
     - ccii_zx on the first cut
   * - third pass, MOP l=1 and MON l=2, Iq 10 uA
     - 0.90%
     - 1.41%
     - ``make design`` on the committed netlist

Between Y = 0.3 V and 1.4 V the first cut held the gain within 0.9967 to 1.0071 at every corner. The error at the ends comes from the output device that keeps only 0.18 V across it and leaves saturation, and it is the cause of the gain row's miss at ff_hot.

Sizing passes
~~~~~~~~~~~~~

.. list-table:: Whole-amplifier figures of each pass (sign-off benches at tt, schematic; the third pass from the CI run of commit 270ea3c)
   :header-rows: 1

   * - Pass
     - Bandwidth, tt (ac)
     - Gain, tt (dcgain)
     - Offset sigma, tt (offset)
     - Worst X-loop margin, tt
   * - first cut
     - 1.96 to 4.92 MHz
     - 20.01 to 20.42
     - 4.1 mV
     - 37 deg with the test bus on
   * - second pass (common-mode caps only)
     - 1.96 to 4.92 MHz
     - unchanged
     - not run
     - 43 deg with the test bus on
   * - third pass, with the 10 kohm ATB resistor
     - 6.91 to 21.1 MHz
     - 19.79 to 20.13
     - 1.7 mV (worst -3.1 mV)
     - 48.9 deg

The third pass still misses the gain row at ff_hot (20.44), the bandwidth row at ss_cold (4.33 MHz at the common-mode ends, where only the PMOS pair is on) and, by one sample, the CMRR row (49.90 dB). These stay open in ``signoff/pending``.

Failures
~~~~~~~~

* The plan's floating class-AB control between the MOP and MON gates does not fit at ss_cold and 1.7 V, where VSG(MOP) + VGS(MON) is about 1.79 V. Each output gate is held by its own replica instead.
* The first Z copy cascode bias left 0.19 V across each copy, and the Z/X gain fell to 0.958 at tt. Replica stacks now hold the copy drains near 1.2 V and 0.6 V, and the copies are made slightly wider to centre the gain.
* Matching gds/ID at short lengths (pfet l=0.5 with nfet l=2) still left a 3.5% to 4.8% Z/X error at every corner. Long nfets never fall below about 0.033/V even at l=8, so MOP l=1 with MON l=4 was taken in the first cut and MON l=2 in the third.
* A Miller capacitor from ``xf`` into the summing node, with and without a nulling resistor, and into the cascode source oscillated at tt (0.2 V peak to peak). The common-mode crossover that it sets lies above the gate poles of the output devices near 20 MHz to 33 MHz.
* For common mode each X node saw only capacitance, because R2 carries no common-mode current, so both X loops had two integrators and oscillated together at about 5 MHz after a 10 mV common-mode step. Capacitors from the R2 midpoints to VSS now give each X node 2 kohm to AC ground for common mode. The second pass needed 160 pF; the flatter crossover of the third pass brought this down to 60 pF (two MIM capacitors 122 um square).
* A faster weak-inversion output stage (MON 100/1, MOP 200/0.5) raised the crossover to 10 MHz to 18 MHz, but cut the differential margin to 23 to 47 deg and left a 4.3% Z/X error from channel-length modulation of the copies. It was not kept.
* A long folded-cascode mirror (24/6) for offset put a pole at 16 MHz and cut the margin from 51 to 37 deg, and an NMOS output at l=3 put 3.5 pF on its gate. Both went back to shorter devices.
* A 1 kohm to 2 kohm resistor in series with each midpoint capacitor raised the common-mode loop gain and cut its margin to 26 deg, and a resistor from X to Y formed a positive loop through the Y source. Neither was kept.
* The first tail switch, with a 1/2 handover diode, could not carry the tail above 1.0 V at ss_cold and the crossover fell to 2.4 MHz. A 4/1 diode moves the handover to about 0.75 V.
* With the tester's 10 pF on one X node through the ATB switch alone, the X-loop margin fell to 34.7 deg at tt. A 10 kohm res_high_po in series with the ATB pin isolates it (48.9 deg worst at tt). The ATB reading becomes V_X · 1 Mohm / (1 Mohm + R_on + 10 kohm).

Input stage
-----------

The input stage contains both conveyors and a resistor network of identical res_high_po units 2.85 um wide and 16.3 um long. Each R1 is five units in series from Z to VREF, and R2 is two parallel strings of four units, so G1 = 2·R1/R2 = 5 is a ratio of unit counts. The network is its own subcircuit so that the stability bench can open the conveyors at their sense ports and keep the same load.

DDCC
----

Pair A (Y1, Y2) and pair B (Y3, X) are nfet_01v8_lvt devices of 96 um², each pair on one 20 uA tail with 10 kohm of degeneration in each source leg, folded into one load. The X stage and the Z copy are identical cascoded stages at 30 uA that share their cascode biases. Each lvt input device has its body tied to its own source, because pair B follows X while pair A stays at VREF and a grounded body gave a square-law X error near 1%. A drawn DDCC must therefore place each of these devices in its own isolated p-well. The DDCC draws 157 uA at tt (block scratch bench).

.. list-table:: DDCC Z/X current gain, X from 0.72 V to 1.08 V (ddcc_zx, ``make design``, schematic)
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - Worst Z/X error
     - 0.047%
     - 0.055%
     - 0.048%
   * - X transfer error
     - 0.36%
     - 0.41%
     - 0.32%

Failures
~~~~~~~~

* The gate and source of the PMOS fold cascodes were swapped in the first netlist, so X sat at 1.66 V. The pin order was corrected.
* Undegenerated weak-inversion pairs were fully steered at ±175 mV, the loop gain collapsed and the X error reached 3.8%. Degeneration fixed it.
* A fold mirror that shared its cascode bias with the X sinks could not pull its output below about 0.46 V at ss_cold. The fold mirror has its own, lower cascode bias.
* Output cascodes at l=1 gave a Z/X error of 0.11% to 0.12%. Longer cascodes (NMOS 32/2, PMOS 120/1.5) brought it under 0.1%.
* The first cut split each pair's tail into two 5 uA sources, and fold PMOS devices of 2% mismatch at 15 uA were referred through the small gm of the degenerated pair. Its X-loop offset sigma was 10.8 mV over 30 samples, 2 mV at the amplifier input. One tail per pair with split degeneration, long fold sources and larger input devices cut it to 1.86 mV (0.37 mV at the input). The Z copy mismatch is 0.32 uA sigma.
* 128 um² input devices with heavy degeneration and a large mirror moved the crossover onto the X stage poles and the margin fell to 4 deg. 96 um² devices, a 4/3 mirror and 0.29 pF with 20 kohm in series restored 52 deg to 59 deg over the corners in the stability bench (CI run of commit 270ea3c).

Output amplifier
----------------

The output amplifier has a folded-cascode first stage with an nfet_01v8_lvt pair (16/0.5, 40 uA tail) and a pfet_01v8 output device (200/0.5) that runs in weak inversion at 100 uA, so it keeps its gain with 0.1 V across it at OUT = 1.6 V and VDD = 1.7 V. Open-loop gain is 95 dB to 103 dB at the output extremes at tt, and it draws 186 uA there (block scratch benches). Miller compensation is 1.35 pF with a 1.7 kohm nulling resistor.

Failures
~~~~~~~~

* Plain Miller compensation with a 100 um wide output device put the second pole near 35 MHz and oscillated in the R4 ∥ C4 loop. A larger first-stage gm, a 200 um output device at 100 uA and a nulling resistor fixed it.
* A cascode (Ahuja) compensation reached 63 deg in small signal but settled into a 60 MHz oscillation after large steps. It was dropped.
* A block bench with an assumed 0.3 pF on the inverting input read 61 deg, and later a bench with a real DDCC read 73 deg at the first 0 dB crossing, which lay in a notch of the loop gain. The stability bench, which opens the loop by double injection in the whole signal path, read 33 deg at tt. The real feedback factor is about 1 at high frequency because the DDCC Z output is a current source. A 4/1 mirror in the folded cascode (its pole was near 50 MHz) and 1.35 pF of Miller capacitance give 50 deg to 58 deg over the corners (CI run of commit 270ea3c).

Test matrix
-----------

The input, short, inject and ATB switches are nfet_01v8_lvt devices beside short pfet_01v8 devices. The normal switch (lvt 21/0.35 beside pfet 28/0.15) is 1.58 kohm at its worst common mode at ss_cold (1.01 V). Each switch has a driver that builds its gate phases from nand(enable, delayed enable), so a gate opens at once and closes only after a delay chain. The worst break between modes is 2.65 ns at ff_hot. The inject divider is 45 units of res_high_po 2.85/174 from VREF to VSS with a 0.2 kohm foot switch, on only in the two inject modes (about 1 uA from VREF). Its step is within 0.025% of VREF/45 at every corner. The OUT clamp is an NMOS that conducts while bias-good is low. These figures come from block scratch decks at the four corners.

Failures
~~~~~~~~

* The first normal switch (lvt 6/0.15 beside pfet 12/0.15) measured 5.5 kohm at 0.98 V at ss_cold, because neither device conducts well there and the short lvt device has a higher threshold. A length sweep showed l=0.35 conducts best at the handover.
* A skewed two-inverter driver gave no break (-0.01 ns at tt), because a weak edge still crossed 10% within the other switch's turn-off. The nand driver with a delay chain replaced it.
* A 4/0.5 divider foot left 0.51 mV across it (-0.057%). A 6/0.25 foot brings it to 0.02%.

Test register
-------------

The register is synthesised by Yosys into 32 sky130_fd_sc_hd cells (6 dfrtp_1, 6 dfrtn_1, 10 mux2_1 and 10 gates), and ``tools/yosys_to_spice.py`` writes it out as a SPICE subcircuit of kit cells with the power pins wired.

* Mapped cells had no pin directions, so Yosys reported every output as undriven. The synthesis script reads the Liberty file with ``read_liberty -lib`` first.
* Part selects inside ``always_comb`` drew warnings from Icarus, so the decode is written as continuous assignments.

Benches
-------

* The first stability bench opened both conveyors with an L-C break and injected into one at a time. The other conveyor's X was then open-loop, so each side saw R2 into a high-impedance node and read -89 deg to -4 deg. The loops are now opened by a series voltage source and a shunt current source at each sense gate, the two injections are combined, and the two conveyors are opened together, in phase for the common-mode loop and in antiphase for the differential loop.
* Whole-amplifier DC sweeps that stepped the differential input inside the common-mode sweep needed about 1,100 Newton iterations a point. Sweeping the common mode inside the differential step halves that.
