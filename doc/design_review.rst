Design review findings
======================

The plan was reviewed before any circuit was sized, by working concrete cases through it by hand. Each finding below is kept with its failing case, its severity, the fix taken into the design, and the bench, row or design bench that covers it. Rows are those of the sign-off configuration ``signoff/indrailsense.toml``. A cover that names a part not built yet is listed in ``signoff/pending`` until that part exists.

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
     - top (three writes with SCLK stopped after each), logic bench (pending)
   * - S7
     - A standard NMOS normal switch at ss_cold near 1.15 V measures about 100 kohm, a 1.5 MHz pole with the Y capacitance.
     - serious
     - lvt NMOS beside a short PMOS, sized for 2 kohm or less at its worst common mode at ss_cold, and the pole in the bandwidth budget.
     - ac (bandwidth) at ss_cold over the whole range
   * - M1
     - CMRR divided by a fixed 1.4 V reads a 49.5 dB part as 50.1 dB at 1.7 V.
     - minor
     - Divide by VDD - 0.4 V.
     - cmrr bench, crossing runs (pending)
   * - M2
     - Each ohm of wire in series with R2 lowers G1 by 0.025%, and capacitance-only extraction never shows it.
     - minor
     - X force and sense ports joined at the R2 terminal, resistor heads strapped, the rest counted by hand.
     - LVS of the drawn input stage and the datasheet count (both pending)
   * - M3
     - The tester's 1 Mohm on ATB draws 0.9 uA from X, which moves OUT by 36 mV.
     - minor
     - OUT is read with ATB off, and the ATB reading is stated with the switch resistance and the 10 kohm series resistor that isolates the tester's 10 pF from the X loop.
     - stability with ATB on (ccii_stability), datasheet (pending)
   * - M4
     - ATB code 11 joined both X nodes, and an asynchronous reset swapped switches with no break.
     - minor
     - Code 11 decodes as ATB off, and skewed switch drivers break before they make.
     - logic bench over all 32 words and reset from every mode (pending)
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
     - The two model poles are fitted to the core's own AC response at each corner.
     - model_bandwidth row (pending)
