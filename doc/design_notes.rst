Design notes
============

These notes record how each block of IndRailSense was sized, the design benches that set the sizes, and every design failure met on the way with its cause and fix. The input stage (both conveyors with R1 and R2) is drawn, and every sign-off row simulates its extracted netlist (capacitance only); the other blocks are simulated from their schematics with junction areas and estimated wire loads. A figure that names a sign-off bench, a design bench of ``make design`` or a run can be made again from the repository. A figure marked scratch comes from a block-level deck run while sizing that is not kept, and is said to be so.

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

The design bench ``modes`` steps the core through normal, shorted, inject +, inject -, X_P and X_N on ATB (with the normal switch on), 8 us of power-down and a wake-up, 4 us each, through the kit inverters of the bench harness, at 0.9 V and 17.5 mV of differential input. Its run at tt on commit 9d296b3 (schematic conveyors, the design configuration) read OUT as 1.2525 V in normal mode, 0.9034 V shorted, 1.3002 V and 0.5053 V injected (a gain of 19.87 from the steps), 1.2852 V and 1.2169 V with X_P and X_N on ATB, ATB at 0.8993 V and 0.8821 V, 1.3 uV in power-down and 1.2510 V after the wake-up. The core drew 0.956 mA to 0.969 mA in every mode that is powered up, and 3.9 nA in power-down. What the waveforms show beside those figures:

* The core current peaks at 1.28 mA to 1.65 mA for 2 ns to 70 ns at each mode change and at 3.55 mA 0.21 us after the wake-up, above 1.5 mA for 1.8 us (design bench ``modes`` at tt on commit b51d901, schematic). The datasheet gives it as inrush.
* Switching X_P onto ATB pulls X_P towards the discharged 10 pF of the tester bus through 10 kohm, and OUT sits at VDD for about 0.4 us until the bus has charged. OUT is not specified with ATB on.
* At the power-down edge OUT rises to 1.51 V for about 50 ns before the clamp takes it to VSS.
* At the wake-up the clamp holds OUT at VSS for 2.57 us, then OUT overshoots to 1.53 V for about 20 ns. The core current peaks at 3.5 mA when power-down is released and is still 1.08 mA, 13% above its normal figure, 3 us after bias-good, because MON's quasi-floating gate recovers from VSS slowly (next item).
* After each large step OUT keeps drifting for microseconds. Against OUT 4 us after the change, the 0.4 V step from shorted to inject + is 1.23% short at 250 ns, 0.83% at 1 us and 0.18% at 3 us, and the 0.8 V step from inject + to inject - is 1.41%, 0.95% and 0.21% off. The top bench's 0.4 V steps in normal mode drift by about 0.3% over 1.5 us (CI run of commit 9ea4782, tt, extracted input stage), inside the settling row. The tester has to wait about 5 us after a mode change for a reading within 0.2%.

Conveyor
--------

Each conveyor is a rail-to-rail CCII+. An nfet_01v8_lvt pair (120/1) and a pfet_01v8 pair (560/0.25, in its own well tied to its sources) feed a folded-cascode summing node ``sum``. The PMOS pair runs on a 52 uA tail, and above about 0.75 V a tail switch steers that tail into the lvt pair through a 0.72 mirror (38 uA), so the summed gm stays near flat over the input range. An lvt source follower (240/0.5 at 70 uA) copies ``sum`` onto ``drive``, the gates of MOP and its Z copy MZP (pfet_01v8 240/2 each, about 2 pF each). MON and MZN (nfet_01v8 64/2) share a quasi-floating gate ``gn``: its DC level comes from a diode replica at 0.4 of MON's size through a 1/20 device in triode, and its signal from ``sum`` through 6 pF, so MON holds 25 uA at DC and pushes or pulls with MOP on every fast edge. The gate relaxes to its DC level with a time constant of about 3 us at tt (design bench ``modes``). The X loop senses at ``xs`` and drives at ``xf``, which meet only at R2's terminal.

The loop is compensated at ``sum``. A 4.6 pF MIM returns to the R2 midpoint, which carries the X common mode and no differential signal, so for common mode it is a Miller capacitor and for differential mode a grounded one. A 3.4 pF MIM to VSS keeps the common-mode loop gain under 0 dB above the Miller range, where the midpoint capacitor only sees R2/2. Each capacitor has 2 kohm in series. No differential compensation current flows out of X, so none reaches the Z copy.

The Z copy is cascoded. Where the output device is near the edge of saturation (MOP at high X, MON at low X), the copy drain must sit exactly at X, because there the output device's current depends steeply on its drain voltage. Each cascode gate is therefore set by a diode replica of that cascode hung from X at the cascode's current density (0.3 uA), so the copy drain follows X. Elsewhere a weak follower from VREF takes over and holds the MZP drain about 0.3 V above Z and the MZN drain about 0.35 V below it, so both cascodes stay saturated. The replica currents leave X, and they are kept small because they change as the follower takes over.

Z/X current gain
~~~~~~~~~~~~~~~~

The design bench ``ccii_zx`` sweeps Y, and with it X, from 0.18 V to VDD - 0.18 V with Z held at 0.9 V, and loads X with 4 kohm to Y ± 35 mV. At tt it gives 0.9817 to 0.9979 (``signoff sim benches/design.toml ccii_zx --corner tt`` on commit 9d296b3, schematic). The low end is set by MOP's channel-length modulation: at X = 0.2 V MOP has 1.6 V across it and MZP about 0.55 V, which costs about 1%. The common offset of the whole gain is centred by the DDCC's Z copy, which is 0.75% larger than its X stage (both halves, so the quiescent Z current stays zero).

Sizing passes
~~~~~~~~~~~~~

The first three passes are those of the first cut, recorded in the design notes of commit 77385b1. The two passes of this work are below. Figures marked scratch come from decks that were not kept; the others name their bench.

.. list-table:: Conveyor passes (schematic)
   :header-rows: 1

   * - Pass
     - Change
     - Result
   * - 4 (commit 67fa28b)
     - follower-driven output, quasi-floating MON gate, Miller capacitors from the own X and cross-coupled from the other X, X-tracking copy drains, Iq 25 uA
     - all loops 52 deg or more and no midpoint capacitor, but the differential Miller current reached the Z copy: top bench overshoot 42% to 66% and settling up to 699 ns, cmstep error 46 mV to 120 mV (signoff sim on commit 9ca29ca)
   * - 5 (commits 026f54b and 05b3de9)
     - Miller capacitor returned to the R2 midpoint with a grounded share at ``sum``, PMOS pair 52 uA, lvt pair 38 uA, 6 pF coupling to the MON gate
     - no Z peaking, overshoot 13.3% worst, settling 104 ns worst, bandwidth 5.30 MHz at ss_cold, gain 19.75 to 20.25 (CI run of commit 9ea4782, extracted input stage); cmstep error still up to 118 mV

Failures
~~~~~~~~

* With the matched output devices (about 4 pF of gates) on the Miller node, the non-dominant pole gm2/(C1 + C2) fell near 20 MHz, so the crossover would have had to sit under 8 MHz. An lvt follower now drives the output gates.
* With the follower inside the Miller loop, the common-mode loop rang at 80 MHz to 100 MHz and a 10 mV common-mode step set off a 45 MHz oscillation of 255 mV (scratch). Four times the follower current left 92% overshoot, and a gate resistor did not help. Coupling the MON gate from ``sum`` rather than from ``drive`` and a larger common-mode Miller capacitance made it stable.
* With the output device's gate at 0.93 V at ff_hot, ``sum`` sat at 1.56 V and left the PMOS cascode of the folded cascode with no headroom, while the bottom mirror (8/2) ran in triode. The X transfer fell to 0.93 to 0.97 at ff_hot. Wider cascodes, a 28/2 bottom mirror and a wider, weaker follower fixed it.
* Copy drains held at fixed levels put the cascodes in triode near the middle of the range, so R1 saw the copies' own output resistance and G1 lost 1.8%. Drains referred to Z moved with the signal and cost another 1.7%. The levels now come from VREF.
* Source followers from X set the copy drains 30 mV to 90 mV away from X. Near the knee of the output device that gave +2.5% at X = 0.2 V and -7.5% at X = 1.6 V. Diode replicas of the cascodes at their own density replaced them.
* A 5 uA replica steered between X and the VREF follower drew an X-dependent current from X, which the copy then copied: a 5.5% bump of G1 at 1.4 V. The replicas now run at 0.3 uA and the follower is weak, so the handover spreads over about 0.3 V.
* MOP 120/3 at 40 uA was in triode with 0.2 V across it (its current changed by 100% to 140% per volt there). MOP is now 240/2 and the quiescent current 25 uA.
* The scratch decks ran without signoff's HSPICE compatibility setting and read 20% more bandwidth than the sign-off runs, and their DC sweeps converged without gmin stepping. Scratch decks now use the same settings.
* Miller capacitors from X, cross-coupled from the other conveyor's X, sent their differential current into the Z copy: the Z response peaked 2.4 dB near 10 MHz and the top bench overshot 42% to 66%. The Miller capacitor now returns to the R2 midpoint.
* With only the midpoint capacitor, the common-mode loop gain flattened at gm1·R2/2 above 13 MHz and crossed again at 50 MHz to 70 MHz. A 3.4 pF grounded share at ``sum`` holds it down.
* The bandwidth at ss_cold then fell to 4.3 MHz. The PMOS pair went to 52 uA, the lvt pair to 34 uA and the MON coupling capacitor to 6 pF. The extracted stage then read 4.98 MHz at ss_cold near 1.1 V, where the lvt pair alone is on, so the lvt pair went to 38 uA (5.30 MHz), which costs common-mode margin at ff_hot (45 deg by double injection on the schematic, scratch).
* A common-mode step of 100 mV in 10 ns moves both X nodes, and the current of the midpoint Miller capacitors and of the X node capacitance is copied into both Z nodes, which rise by about 0.25 V for a few tens of ns. The DDCC passes part of that to OUT (about 119 mV peak for the rising step at tt in a scratch run on the schematic, 118 mV at ss_cold in the CI run of commit 9ea4782). Moving capacitance from the midpoint capacitor to the grounded one cut it by 10% and cost common-mode margin, so it was not kept. The row stays open.

Input stage and layout
----------------------

The input stage contains both conveyors and a resistor network of identical res_high_po units 2.85 um wide and 16.3 um long. Each R1 is five units in series from Z to VREF, and R2 is two parallel strings of four units, so G1 = 2·R1/R2 = 5 is a ratio of unit counts. The midpoints of the two R2 strings are joined and carry the conveyors' Miller capacitors.

``layout/input_stage.py`` draws the stage with klayout.db at build time (``make gds``); the GDS is never committed. One conveyor is drawn and the other placed as its mirror, with the network between them. The lvt input pairs are ABBA over BAAB, the PMOS pairs one ABBA row, MOP/MZP and MON/MZN AB over BA, and the fold sources and bottom mirrors ABBA, all with dummies. The network is one interdigitated row of 18 units and 2 dummies, its heads strapped on met1. Each conveyor's X force (output drains and capacitor) and sense (feedback gates and copy-drain replicas) run as two wires that meet only on R2's own wire. Every group has its own guard ring. The cell is 554 um x 127 um (70,182 um2); ``doc/input_stage.png`` is its picture. ``signoff/input_stage.toml`` signs it off alone: zero DRC errors in KLayout's deck and Magic's rules, an LVS match of 118 devices, and G1 of 4.97 to 4.99 over the corners on the extracted netlist. The wire resistance outside the Kelvin sense is about 1 ohm at each end of R2 by hand count (-0.05% of G1), which capacitance-only extraction does not show.

Failures
~~~~~~~~

* Vias at strap ends had 0.055 um of enclosure on every side, against 0.085 um on two adjacent sides. Straps now run 0.16 um past their last via.
* P diffusion 33 um wide was more than 15 um from an n-tap (latch-up rule). Tap strips now run between rows, and the 35 um fingers of the fold sources sit in two strips with a tap column between them.
* A riser slot count rounded down put the vdd and pd risers on one x, which DRC passed and LVS caught as a short.
* Gate bars that covered only their own device's fingers left gates open, and five fingers per letter put drains on the wrong columns. Bars span all fingers, and every letter has an even count.
* Dummy devices are dropped by LVS only with every terminal on one net, so resistor dummies tie both heads to VSS and transistor dummies tie to a neighbouring net.
* Swapping units between the two R2 strings is invisible to LVS, so the planted layout fault crosses from R1 into the network's midpoint instead.

DDCC
----

Pair A (Y1, Y2) and pair B (Y3, X) are nfet_01v8_lvt devices of 48 um² (24/2), each pair on one 20 uA tail with 10 kohm of degeneration in each source leg and a 0.1 pF MIM capacitor between the two sources. Both pairs fold into one load of 35 uA PMOS sources, PMOS cascodes and a cascoded 8/2 NMOS mirror, whose output ``go`` drives the X stage and the Z copy. The X stage and the Z copy are identical cascoded stages at 50 uA (PMOS 80/2 under a 36/0.5 cascode, NMOS 160/4 under a 6/0.5 cascode), and the Z copy is 0.75% larger in both halves, so the quiescent Z current stays zero and the macro's gain is centred over the common-mode range. The X and Z cascodes have their own gate bias (``vcx``), above the fold cascodes' ``vcp``, which shares the 0.62 V between VDD and the highest X (1.08 V) between the PMOS and its cascode. Each lvt input device has its body tied to its own source, because pair B follows X while pair A stays at VREF and a grounded body gives a square-law X error near 1%. A drawn DDCC must therefore place each of these devices in its own isolated p-well.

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

The output amplifier has a folded-cascode first stage with an nfet_01v8_lvt pair (6/0.5) on a 60 uA tail and a pfet_01v8 output device (320/0.5) that runs in weak inversion, so it keeps some gain with 0.1 V across it at OUT = 1.6 V and VDD = 1.7 V. The tail has its own low-density bias (10 uA into a 16/2 diode), so its saturation voltage stays under the pair at ss_hot. A 190 uA sink sets the falling slew into 2 pF and C4. Miller compensation is 1.07 pF with a 2.4 kohm nulling resistor, so the tail slews the Miller capacitor at about 56 V/us. The output amplifier draws 309 uA at tt (block scratch bench ``current``, commit 2e40569).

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

The least margin of an inner device of the output amplifier is 74 mV at ss_cold and 56 mV at ss_hot (design bench ``headroom`` on commit 2e40569, schematic). The output PMOS at OUT = 1.6 V (-12 mV at ss_cold, -47 mV at ss_hot) and the sink at OUT = 0.2 V (51 mV at ss_cold, -22 mV at ss_hot) are short of saturation at 1.7 V by the locked swing, and are judged by the bandwidth at those output levels.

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

* The first stability bench opened both conveyors with an L-C break and injected into one at a time. The other conveyor's X was then open-loop, so each side saw R2 into a high-impedance node and read -89 deg to -4 deg. The loops are now opened by a series voltage source and a shunt current source at each sense gate, the two injections are combined, and the two conveyors are opened together, in phase for the common-mode loop and in antiphase for the differential loop.
* Whole-amplifier DC sweeps that stepped the differential input inside the common-mode sweep needed about 1,100 Newton iterations a point. Sweeping the common mode inside the differential step halves that.
* A DC sweep under signoff's settings restarts every point from gmin stepping, so the 71-point gain sweep took up to 330 s and the CMRR sweep 145 s a sample. dcgain, gain_mc and cmrr now ramp the common mode at 10 mV/us (25 mV/us for gain_mc) in a transient and read OUT at each common mode. The ramp gives the gain of the DC sweep within 0.03% at tt and 0.06% at ss_cold.
* The conveyor loop of the drawn stage can no longer be opened, so the stability bench reads the closed-loop response H = V(X)/V(Y) and takes the loop gain as H/(1 - H). The double-injection deck stays as the design bench ``ccii_loop`` on the schematic conveyor. On the present conveyor the closed-loop figure reads 1 to 27 degrees high against it, most in common mode at ff_hot, because the input pairs couple Y to X directly at high frequency.
* The DDCC and output-amplifier loops, whose inputs sit near VREF whatever the input common mode, and the conveyor with the test bus on, are read at both ends of the range and in the middle rather than at every 0.1 V.
* Under the shared harness the noise figure halved, because vdiff is half the differential input. The bench prints twice the input noise.
* The powerdown bench now drops the normal enable with power-down, as the register does.


.. include:: crossings.rst
