Design review findings
======================

The plan was reviewed before any circuit was sized, by working concrete cases through it by hand, and the first cut was reviewed again by reading its netlists and the waveforms of its CI run (rows R1 to R6 and m1 to m4). A reading of the later work items against that circuit gave rows P1 to P5, and a review of the built specification (commit c044d17) and of the plan for its redesign gave rows E1 to E10 and F1 to F5. Each finding below is kept with its failing case, its severity, the fix taken into the design, and the bench, row or design bench that covers it. Rows are those of the sign-off configuration ``signoff/indrailsense.toml``. A cover that names a part not built yet is listed in ``signoff/pending`` until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At +10 mV and 0.9 V common mode, Z_P drove Y1 and OUT fell to 0.7 V, a gain of -20 V/V.
     - serious
     - Z_N drives Y1 and Z_P drives Y2. Every gain figure is signed.
     - dcgain (gain), top (function_typical, function), inject (inject_gain), all corners
   * - S2
     - An uncascoded DDCC X stage against a cascoded Z copy gives Z current 2.5% high at full scale and about 1 mV of offset.
     - serious
     - The DDCC X devices are cascoded with the biases of the Z copy.
     - design bench ddcc_zx (X from 0.72 V to 1.08 V), gain row
   * - S3
     - At ss_cold the conveyor X-to-Z copy moves about 2% across the common-mode range because MOP and MON see 0.18 V to 1.52 V.
     - serious
     - MOP and MON lengths chosen from a sweep of Z/X current gain with X from 0.18 V to VDD - 0.18 V and Z at 0.9 V, at ss_cold and ff_hot, before other sizing.
     - design bench ccii_zx, gain row over every 20 mV of common mode
   * - S4
     - The offset budget left out the Z copies, so the worst of 30 samples could reach 7.4 mV.
     - serious
     - New allocation with output devices of 100 um² or more, total sigma about 1.5 mV.
     - offset row over 30 samples
   * - S5
     - Five common modes in dcgain and three in ac and stability miss the input-pair handover near 0.62 V to 0.77 V at ss_cold.
     - serious
     - dcgain steps 20 mV, ac and stability step 0.1 V, at every corner.
     - dcgain, ac, stability
   * - S6
     - A write needed a second SCLK edge, so a tester that stops the clock after the strobe left both Y nodes floating.
     - serious
     - The rising edge with LOAD high opens the switches and the falling edge of the same pulse applies the word.
     - top (three writes with SCLK stopped after each), logic bench (every write ends with SCLK stopped), logic_bench row
   * - S7
     - A standard NMOS normal switch at ss_cold near 1.15 V measures about 100 kohm, a 1.5 MHz pole with the Y capacitance.
     - serious
     - lvt NMOS beside a short PMOS, sized for 2 kohm or less at its worst common mode at ss_cold, and the pole in the bandwidth budget.
     - ac (bandwidth) at ss_cold over the whole range
   * - M1
     - CMRR divided by a fixed 1.4 V reads a 49.5 dB part as 50.1 dB at 1.7 V.
     - minor
     - Divide by VDD - 0.4 V.
     - cmrr bench, crossing runs (``doc/crossings.rst``)
   * - M2
     - Each ohm of wire in series with R2 lowers G1 by 0.025%, and capacitance-only extraction never shows it.
     - minor
     - X force and sense ports joined at the R2 terminal, resistor heads strapped, the rest counted by hand.
     - LVS of the drawn input stage (``signoff/input_stage.toml``) and the hand count in the datasheet, section Area
   * - M3
     - The tester's 1 Mohm on ATB draws 0.9 uA from X, which moves OUT by 36 mV.
     - minor
     - OUT is read with ATB off, and the ATB reading is stated with the switch resistance and the 10 kohm series resistor that isolates the tester's 10 pF from the X loop.
     - stability with ATB on (ccii_stability), datasheet section on the ATB reading (design bench ``atb``)
   * - M4
     - ATB code 11 joined both X nodes, and an asynchronous reset swapped switches with no break.
     - minor
     - Code 11 decodes as ATB off, and skewed switch drivers break before they make.
     - logic bench over all 32 words and reset from every mode (logic_bench, logic_reset), matrix bench (break_before_make)
   * - M5
     - The top bench wrote normal mode onto a register that reset had already set.
     - minor
     - The top bench writes power-down, shorted mode and normal mode before the step.
     - top
   * - M6
     - OUT was released on the same edge that restarted the bias and floated for up to 10 us.
     - minor
     - The bias-good signal releases the OUT clamp.
     - top
   * - M7
     - At ss_hot the PMOS output device has 3.1 UT across it at 1.6 V, so the second stage gives about 10.
     - minor
     - Cascoded first stage and a weak-inversion output device.
     - dcgain at +35 mV at ss_hot
   * - M8
     - A 2 kohm unit 1.41 um wide gives a gain sigma of 0.73%, and the gain row ran no samples.
     - minor
     - Units 2.85 um wide, R2 as two parallel strings, and a row of gain over 30 samples.
     - gain_mismatch row
   * - M9
     - A two-pole model built from block poles gives 12.9 MHz against the 7.7 MHz of five poles.
     - minor
     - Superseded by P3: the two model poles come from block runs, never from the core's own response.
     - model_bandwidth row, open (see P3)
   * - R1
     - After the power-down write at tt, OUT sat at 0.73 V and VDD drew about 270 uA, because the output amplifier's gate o1 floated low and its 200 um PMOS fought the OUT clamp.
     - serious
     - Every output gate is pulled to its off rail and every bias node to a rail in power-down (conveyor, DDCC, output amplifier, bias, switch drivers). The output amplifier is held off together with the clamp until a delayed bias-good.
     - powerdown bench: powerdown_current (tt), powerdown_current_corners (stretch, every corner), powerdown_output; VREF current printed as iref_pd_ua
   * - R2
     - The X loop had a grounded 1.8 pF at drive and 60 pF at the R2 midpoints, and X sank at most about 15 uA. A 100 mV common-mode step in 10 ns at 0.9 V cost 0.69 V of output error at tt for 0.5 us.
     - serious
     - A follower drives the matched output gates, MON has a quasi-floating gate (DC from a diode replica through a long triode device, signal from the summing node through 6 pF), and the Miller capacitor returns to the R2 midpoint, so the common-mode loop is Miller-compensated while no differential Miller current reaches the Z copy. The midpoint carries 4.6 pF to each summing node and no capacitor to ground.
     - cmstep bench: cm_step_error, cm_step_recovery; stability bench, ccii_pm_deg for the common-mode and differential loops; design benches ccii_loop and cmrr_frequency
   * - R3
     - gain_mismatch missed in 64 of 450 values (19.37 V/V) and the gain row missed at ff_hot (20.44 V/V). The copies ran near weak inversion at 10 uA with drains at fixed levels.
     - serious
     - MOP and MZP 240/2 (480 um2 each) at 25 uA, MON and MZN 64/2. Each copy drain tracks X through a diode replica of its cascode where its output device nears the edge of saturation, and sits 0.3 V to 0.4 V inside Z elsewhere.
     - gain row at every corner, gain_mismatch row, design bench ccii_zx
   * - R4
     - Bandwidth at ss_cold was 4.33 MHz at the common-mode ends, with the PMOS pair alone.
     - serious
     - The PMOS pair runs at 52 uA and the lvt pair at 34 uA, and the differential X loop has no Miller peaking to trade against.
     - bandwidth row over every 0.1 V of common mode
   * - R5
     - One CMRR sample of 30 missed at 49.90 dB and nothing said why.
     - serious
     - The design bench cmrr_breakdown prints each conveyor's Y-to-X offset and Z current at both ends and at the handover, sample by sample. The breakdown is recorded in the design notes.
     - cmrr row over 30 samples, design bench cmrr_breakdown
   * - R6
     - The top bench's 0.4 V steps overshot 28% and 38% at ff_hot, with three loops at 46 to 52 degrees in series.
     - serious
     - Each loop reaches 55 degrees or more at tt, and the conveyor's Z path no longer peaks.
     - overshoot row (at most 20% at every corner), three stability rows
   * - m1
     - The 0.42/20 pull-ups of the bias block fall in a model bin with a negative Pclm at ss, so plain ngspice stops.
     - minor
     - Two 0.42/10 devices in series.
     - a scratch deck holding each of the 84 MOSFET sizes of spice/, run by plain ngspice (kit model check on) at tt, ss, ff, sf and fs: every run completed, and the old pfet 0.42/20 added to it stops the ss run. The benches themselves were run only under signoff.
   * - m2
     - After bias-good released the clamp, OUT went to VDD for about 0.4 us at power-up and 0.2 us after power-down.
     - minor
     - Bias-good reaches the clamp through a delay of 1.6 us to 3.4 us, longer than the loops take to settle, and the wake-up time is stated.
     - top bench waveform, design bench bias_release
   * - m3
     - The step divider (45 units of 2.85 x 174 um) and the midpoint capacitors were most of the macro's area.
     - minor
     - Four 10 kohm units in parallel above the tap and eleven below it give exactly VREF/45 with 15 units. The midpoint capacitors to ground are gone. The area of each block is tabled.
     - inject_gain row, design bench test_matrix_step
   * - m4
     - The offset readback divided by the bench's normal-mode gain, where the tester divides by the gain read from the injected step.
     - minor
     - The offset bench reads gain from the injected step, as the tester does.
     - offset_readback row over 30 samples
   * - P1
     - Force and sense are joined at R2 inside the drawn input stage, so the conveyor loop can no longer be opened by double injection there.
     - serious
     - First the closed-loop response H = V(X)/V(Y) with loop gain H/(1 - H), which read up to 27 degrees above double injection. Since E7 the conveyor and the network are separate drawn leaves and the stability bench opens each conveyor at its sense pin by double injection on the extracted leaves.
     - ccii_stability row, design bench ccii_loop
   * - P2
     - A 0.2% copy sigma needs about 3,600 um2 per device, which would put 20 to 40 pF on drive.
     - serious
     - About 0.45% sigma per copy from 480 um2 at moderate gm/ID, drive held by a follower, its pole above the loop crossover at every corner.
     - gain_mismatch row, stability rows
   * - P3
     - A model fitted to the core's own -3 dB frequency can't fail model_bandwidth.
     - serious
     - The two poles come from block runs and are compared with the whole core. On the present circuit the core reads 11.0 MHz at tt and 30.0 MHz at ff_hot, and the model is 6% to 7% low at tt and the slow corners and 23% low at ff_hot, because neither block is a one-pole block (``doc/model.rst``).
     - model_bandwidth row, open with three recorded attempts
   * - P4
     - The register breaks only the input enables, so an ATB change and a reset swap enables on one edge and rely on the drivers.
     - serious
     - A transistor bench of the test matrix with the synthesised register prints the break-before-make time of every write, ATB change and reset as a project row.
     - matrix bench, break_before_make row
   * - P5
     - A model with DC-only common-mode gain turns a 100 mV droop into about 6 mV at OUT, where the transistors give far more.
     - serious
     - The model's common-mode gain has one zero fitted to CMRR against frequency.
     - model bench (``cm_gain``, ``cm_zero_khz``), load-step record of ``make record``
   * - E1
     - The ac bench held OUT at VREF. With ±35 mV at ss_cold the bandwidth was 4.19 to 4.75 MHz at OUT near 0.2 V and 1.6 V, because the DDCC X-stage PMOS had 18 mV of margin and the output PMOS was short of saturation at 1.6 V.
     - serious
     - DDCC X stage and Z copy at 50 uA with their own cascode bias, output PMOS 320/0.5, sink 190 uA. The ac bench runs every 0.1 V of common mode at OUT near VREF, 0.2 V and 1.6 V. The design bench headroom prints each device's margin with its class at both slow corners.
     - bandwidth row (three output levels, five corners), design bench headroom
   * - E2
     - The DDCC's Miller capacitor returned to X, so its Z copy copied the compensation current (Z/X 1.20 at 10 MHz), and the bandwidth spread from 5.3 MHz to 30 MHz with the square of a weak-inversion current.
     - serious
     - The DDCC is compensated at its gain node ``go``, which drives the X stage and the Z copy alike. C4 with R4 sets the closed-loop pole, and the ac bench prints each corner's own R4 C4 pole beside the bandwidth.
     - design bench ddcc_zx (Z/X to 30 MHz), bandwidth row, ac bench ``rc_pole_mhz``, model_bandwidth row at five corners
   * - E3
     - MON's quasi-floating gate carried half the signal above a 3 us corner, so OUT crept by more than 1% of a large step for microseconds.
     - serious
     - A DC-coupled translinear class-AB control drives MON from ``drive``. The coupling capacitor and the triode device are gone.
     - fullscale_settling row (full-scale steps at 0.35 V and 1.4 V, each level held 3 us), design benches ccii_zx_frequency and ccii_class_ab
   * - E4
     - The copy drains sat near 0.55 V from their rails while the output drains ran over the X range, so Z/X ran from 0.988 to 1.001.
     - serious
     - Both output devices are cascoded like their copies, and each copy drain is held at its output device's drain by a diode replica.
     - design bench ccii_zx, conveyor zx_gain row (``signoff/conveyor.toml``), gain and gain_mismatch rows
   * - E5
     - The 4.6 pF midpoint Miller capacitor's current was copied into both Z nodes during a 100 mV common-mode step (118 mV at OUT at ss_cold).
     - serious
     - The midpoint Miller capacitor is 3.4 pF with 0.5 kohm, and the faster class-AB output needs less of it.
     - cm_step_error and cm_step_recovery rows at five corners
   * - E6
     - The PMOS pair still carried 3.3 uA at 0.9 V, so 7 of 30 samples fell below 50 dB of small-signal CMRR there while the DC row read 54.4 dB.
     - serious
     - The tail switch's gate is an lvt diode, so the handover runs from about 0.6 V to 0.8 V and follows the lvt threshold.
     - cmrr_local row (1 kHz at 0.9 V, 30 samples), design bench ccii_handover
   * - E7
     - The conveyor margin came from the closed-loop estimate H/(1 - H), up to 27 degrees above double injection, and ff_cold was never run.
     - serious
     - The conveyor and the R1/R2 network are separate drawn leaves with X force and X sense as separate pins, and the stability bench opens both conveyors at their sense pins by double injection on the extracted leaves, in common and in differential mode. ff_cold is a locked corner.
     - ccii_stability row at five corners, overshoot row, design bench ccii_loop
   * - E8
     - A model bench that could not compile under its pending row would end SIGNOFF OPEN, and CI did not check openvaf.
     - minor
     - .ci/run checks openvaf, the kit under PDK_ROOT and the flow's Makefile before the check runs.
     - .ci/run
   * - E9
     - A pending row called signoff's wording a tool fault, and another listed a figure of the shared review.
     - minor
     - Both rows are gone. The README and the datasheet keep their own column for each figure's netlist.
     - signoff/pending
   * - E10
     - ``make`` on a fresh clone stopped, because the top bench needs the drawn leaves and its target did not build them.
     - minor
     - The top target depends on every layout that the models configuration names.
     - ``make`` on a clean clone
   * - F1
     - At ss_cold and 1.7 V a long MOP (240/2) needs a VSG of 1.148 V, which with an lvt MON leaves 15 mV between the gates, so a floating class-AB control would not fit.
     - serious
     - The control is a translinear loop that sinks a copy of the MOP current from the MON gate, so nothing stands between the two gates. MOP is 100/1. The design bench ccii_class_ab prints the gate-to-gate voltage and each control device's margin at both slow corners.
     - design bench ccii_class_ab, fullscale_settling row
   * - F2
     - R4·C4 at 7 MHz to 8 MHz nominal falls to 5.3 MHz to 6.0 MHz at ss_hot, where the resistors are 17% and the MIM 13% high, and the other poles take about 0.8 of it.
     - serious
     - C4 is 0.32 pF, and the ac bench prints each corner's own R4 C4 pole, the units' own capacitance included, beside the bandwidth.
     - bandwidth row at five corners, ac bench ``rc_pole_mhz``
   * - F3
     - A loop that closes inside a drawn cell can't be opened in its extracted netlist.
     - serious
     - The conveyor and the R1/R2 network are separate leaves, and the parent joins X force and sense on R2's terminal. The DDCC, the output amplifier and its feedback network are drawn later as leaves in the same way.
     - stability bench on the extracted leaves, ``signoff/conveyor.toml``, ``signoff/input_network.toml``, ``signoff/input_stage.toml``
   * - F4
     - A fifth corner and the new benches would take CI past 30 minutes at the CPU time of commit c044d17.
     - serious
     - The top bench is 11.5 us long with the same writes and steps, the matrix bench's mode changes are 0.5 us apart, and the start-up bench's time step follows its supply ramp. The design notes keep a CPU budget for each bench.
     - CI run time, design notes section CPU budget
   * - F5
     - A cascoded MOP at 1.5 V common mode has 182 mV for two saturation voltages, and the output PMOS has 100 mV at OUT = 1.6 V, so a 50 mV margin on every device can't hold.
     - minor
     - Inner devices keep 50 mV at both slow corners. The output cascodes, the output PMOS and the sink are rail devices judged by ccii_zx and by the ac bench at OUT near 0.2 V and 1.6 V. The lvt pair's tails at 0.2 V are off by design.
     - design bench headroom, bandwidth row at three output levels
   * - G1
     - An offset sigma of 2.5 mV to 2.8 mV put the +/-6 mV limit near 2.1 to 2.4 sigma.
     - serious
     - Standard-vt MON and MZN, a longer input pair, larger fold loads and DDCC mirror give 2.0 mV, which leaves offset_spread open.
     - offset, offset_spread
   * - G2
     - At OUT = 0.2 V the sink left saturation, coupling OUT into shared nb; three loops fell to 26-39 deg at ff_hot.
     - serious
     - Sink 400/2 on its own leg, a fifth of nb density.
     - stability rows, three output levels
