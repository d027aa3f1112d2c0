Behavioural model
=================

The Verilog-A model of IndRailSense, ``model/indrailsense.va``, is compiled with OpenVAF and loaded into ngspice as an OSDI device. It is continuous-time only. Its parameters are never fitted to the figure it is judged on: the model bench (``tools/model_bench.py``, the ``model`` bench of ``signoff/indrailsense.toml``) measures them from block runs and core runs at each corner, writes them to ``indrailsense_parameters.spice`` in its run folder, compiles the model there, and compares the model's -3 dB frequency with the whole core's at the same corner.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - vdd, vss
     - supply, draws the core's quiescent current
   * - inp, inn
     - sense inputs, no input current
   * - vref
     - reference, the output and the common mode are taken about it, no current
   * - out
     - output, a voltage behind ``out_resistance``

Equations
---------

With the differential input v\ :sub:`d` = V(inp) - V(inn), the common mode v\ :sub:`c` = (V(inp) + V(inn))/2 - V(vref) and the input noise v\ :sub:`n`, the drive of the pole chain is

    u = G (v\ :sub:`d` + v\ :sub:`os` + v\ :sub:`n`) + A\ :sub:`cm` (v\ :sub:`c` + (1/2πf\ :sub:`z`) dv\ :sub:`c`/dt)

and it passes through two real poles,

    V(out) - V(vref) = u / ((1 + s/2πf\ :sub:`1`)(1 + s/2πf\ :sub:`2`))

before a smooth clip to the swing limits, each a softplus knee of width ``out_knee`` (10 mV):

    y = x - k ln(1 + e\ :sup:`(x - V_high)/k`) + k ln(1 + e\ :sup:`(V_low - x)/k`)

A negative f\ :sub:`z` is a right-half-plane zero. The input noise has the density S(f) = S\ :sub:`w` + K\ :sub:`f`/f (``white_noise`` and ``flicker_noise``). OUT is driven through ``out_resistance`` into the 2 pF load of the bench.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source at each corner
   * - ``pole1_hz``
     - the single real pole that gives the magnitude of the front end, from Y (both conveyor inputs, 0.9 V common mode) to the DDCC's Z current with Z held at VREF by a bench source, in a run that holds the core's bias, input stage (extracted), DDCC, R3 and wire loads, at the frequency where the front-end and output-amplifier runs in cascade fall 3 dB
   * - ``pole2_hz``
     - the single real pole that gives, at that frequency, the magnitude of the output amplifier with R4, C4 and 2 pF driven by an AC current into its summing node, with the DDCC left on the summing node and its Y inputs at VREF because the capacitance of its Z copy loads the output loop
   * - ``out_resistance``
     - output impedance of the same run at 10 kHz
   * - ``gain``, ``offset``
     - DC runs of the core at 0.9 V common mode, +/-17.5 mV and 0 V, as the offset bench reads them
   * - ``out_low``, ``out_high``
     - lowest and highest OUT of the core over a slow ramp of the input from -60 mV to +60 mV
   * - ``cm_gain``
     - least-squares slope of the core's OUT over a 20 mV/us common-mode ramp from 0.2 V to VDD - 0.2 V
   * - ``cm_zero_hz``
     - the ratio of the core's common-mode to differential AC response at 0.9 V is fitted as a + b f\ :sup:`2` up to 2 MHz, and the zero puts the model's common-mode gain on that asymptote with the sign of its phase
   * - ``noise_white``, ``noise_flicker``
     - .noise of the core, input-referred, fitted as S\ :sub:`w` + K\ :sub:`f`/f up to 1 MHz
   * - ``supply_current``
     - operating point of the core

The two poles reproduce the -3 dB point of the two block runs in cascade, so the model row shows that those two runs compose to the core. The block runs are built from the core's own netlist lines (``xbias``, ``xinput``, ``xddcc``, R3, R4, C4, ``xopamp`` and the wire loads), so a change to the core reaches them. The bench prints ``bw_error_pct`` = 100 (f\ :sub:`model` - f\ :sub:`core`)/f\ :sub:`core`, which the row model_bandwidth holds to +/-10%, and the other figures below, which no row judges.

Bench results
-------------

Model bench at every corner on the present circuit (the ``model`` bench of the ``signoff run`` of commit eee9177, extracted conveyor and network leaves). Every figure except the core bandwidth comes from the model or its fit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - bw_error_pct (%)
     - -1.11
     - -1.28
     - -0.96
     - -1.68
     - -1.51
   * - model bandwidth (MHz)
     - 8.99
     - 5.82
     - 6.06
     - 15.59
     - 14.89
   * - core bandwidth (MHz)
     - 9.09
     - 5.90
     - 6.12
     - 15.86
     - 15.12
   * - pole 1, front end (MHz)
     - 10.47
     - 6.45
     - 6.90
     - 20.05
     - 19.53
   * - pole 2, output amplifier (MHz)
     - 23.17
     - 18.27
     - 16.81
     - 31.39
     - 28.95
   * - gain (V/V)
     - 20.058
     - 20.083
     - 20.035
     - 20.056
     - 20.003
   * - offset, no mismatch (mV)
     - 0.074
     - 0.102
     - 0.084
     - 0.062
     - 0.098
   * - supply current (mA)
     - 1.285
     - 0.980
     - 1.292
     - 1.497
     - 1.989

The front end's Z current follows the conveyors' output current, which includes what charges the X nodes, so above its first pole the front end's magnitude falls slowly while its phase keeps falling, and a pole placed at its own -3 dB frequency lies well above the one that shapes the core's edge. The model's offset is the nominal circuit's systematic offset. The spread over mismatch is the offset row's (sigma 2.02 mV at tt in the ``signoff run`` of commit eee9177).

The figures of the previous front end, on which the row was missed, follow.

Model bench at every corner (the ``model`` bench of the CI run of commit 3390d2d, extracted input stage; ``signoff sim signoff/indrailsense.toml model`` on commit 6692a4e gave the same figures). Every figure except the core bandwidth and core noise comes from the model or its fit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - bw_error_pct (%)
     - -6.44
     - -6.67
     - -7.41
     - -23.1
   * - model bandwidth (MHz)
     - 10.28
     - 5.58
     - 6.38
     - 23.04
   * - core bandwidth (MHz)
     - 10.98
     - 5.98
     - 6.90
     - 29.96
   * - pole 1, front end (MHz)
     - 12.16
     - 6.08
     - 7.25
     - 38.75
   * - pole 2, output amplifier (MHz)
     - 25.17
     - 19.06
     - 17.92
     - 33.33
   * - gain (V/V)
     - 20.072
     - 20.033
     - 20.089
     - 20.098
   * - offset, no mismatch (mV)
     - 0.045
     - 0.060
     - 0.051
     - 0.085
   * - common-mode gain (V/V)
     - -1.32e-4
     - -2.67e-4
     - 1.64e-4
     - 1.37e-4
   * - common-mode zero (kHz)
     - -167
     - -316
     - 201
     - 192
   * - white noise (nV/rtHz)
     - 44.4
     - 47.8
     - 54.3
     - 45.4
   * - 1/f corner (kHz)
     - 62
     - 65
     - 50
     - 59
   * - noise 1 kHz to 5 MHz, core / model (uV)
     - 93.6 / 99.2
     - 102.0 / 107.1
     - 115.0 / 120.0
     - 95.0 / 101.2
   * - swing (V)
     - 0.010 to 1.791
     - 0.010 to 1.692
     - 0.012 to 1.690
     - 0.016 to 1.888
   * - output resistance (ohm)
     - 0.18
     - 0.24
     - 0.27
     - 0.20
   * - supply current (mA)
     - 0.963
     - 0.735
     - 0.969
     - 1.481

The product of the two block responses lies within 2% of the core's -3 dB frequency at every corner in the same runs (read from the runs' AC files), so the two blocks carry the whole response. The model is low by 6% to 7% at tt and the slow corners because the output amplifier is flatter than one real pole below its -3 dB frequency (0.99 of its low-frequency value at 10 MHz at tt, against 0.93 for a pole at 25.2 MHz), so the two poles lose gain earlier than the two blocks. At ff_hot the front end rises again between 16 MHz and 32 MHz (0.84 to 0.90 of its low-frequency value) while its phase passes -180 degrees at 27 MHz, a resonance near 35 MHz, and one real pole at its 38.7 MHz -3 dB point takes too much gain there. model_bandwidth was therefore missed at ff_hot on that front end. A first version of the bench drove the output amplifier's summing node without the DDCC, which put the block product 5% to 12% under the core.

Attempts at the bandwidth row
-----------------------------

.. list-table:: model_bandwidth, bw_error_pct at each corner
   :header-rows: 1

   * - Attempt
     - Poles
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1
     - output amplifier driven without the DDCC on its summing node
     - \-
     - \-
     - \-
     - \-
   * - 2 (the bench)
     - -3 dB frequency of each block, DDCC on the summing node
     - -6.4
     - -6.7
     - -7.4
     - -23.1
   * - 3
     - least-squares fit of one pole to each block's magnitude up to its -3 dB frequency
     - -11.8
     - -9.2
     - -10.1
     - -8.5

Attempt 1 was the first version of the bench, whose block product lay 5% to 12% under the core, so its model error was not kept. Attempts 2 and 3 use the block AC records of the model bench at every corner on commit f624d1b; attempt 3 was computed from those records outside the bench. Both blocks are flat well into their band and then fall steeply, and at ff_hot the front end dips and recovers before its -3 dB point. One real pole placed at the -3 dB point loses gain too early, and one fitted to the magnitude overshoots the flat part at tt, so no single-pole reading of those two blocks met +/-10% at every corner. The class-AB front end then met the row with the method of attempt 2 (within 2.8% in the CI run of commit c544f4e), until the longer input pair of the offset pass took it to 11.5% at ff_cold and 17.2% at ff_hot (CI run of commit 67eba55), because that front end's own -3 dB frequency lies well above the one that shapes the core's edge. Each block's magnitude at the -3 dB frequency of the two blocks together, the bench's method now, gave -0.07% to 0.38% in the CI run of commit 658bede, and gives -0.96% to -1.68% (table above) since the output sink has its own bias leg, which moved the output amplifier's pole (23.99 MHz to 23.17 MHz at tt) and the core's -3 dB frequency (9.06 MHz to 9.09 MHz at tt) apart; the cause within the two block runs was not traced.

Load-step record
----------------

``make record`` runs the model bench at tt into ``build/model`` and then ``tools/model_record.py``, which takes the parameters and the compiled model from that run and simulates 1.2 ms of core-rail telemetry on the model alone. A 0.95 V regulator feeds the core rail through 1 mohm and 100 pH, then the 5 mohm shunt, and the rail carries 1 uF of decoupling with 2 mohm of ESR and a load that steps every 50 us between 1 A and 6.5 A in 100 ns (23 steps). The shunt drop is the differential input and the rail is the common mode, so every step droops the common mode. A second copy of the model with no common-mode gain sees the same inputs, and the difference between the two outputs is the part of OUT that the common mode moves. The record is not part of CI.

.. list-table:: Load-step record (make record, model at tt with the parameters of the model bench, commit 6692a4e)
   :header-rows: 1

   * - Figure
     - Value
   * - record length
     - 1.2 ms
   * - worst current error 1 us before each step ends
     - 9.0 mA
   * - lowest core rail, below 0.95 V
     - 42 mV
   * - largest OUT change from the common-mode path
     - 0.04 mV
   * - peak current read from OUT / peak shunt current
     - 6.60 A / 6.68 A

.. image:: model_record.png

The plot is generated by ``tools/model_record.py`` from the model run above. It shows the shunt current against the current read from OUT, and the core rail.

Left out of the model
---------------------

The model has no slew limit, so a large step settles as the two poles allow. It leaves out the test modes and the switching between them, the power-down and the bias start-up, and supply dependence (the swing limits and the supply current are those of the corner). It draws no current from VREF or the inputs. Its common-mode gain is the nominal circuit's, without mismatch, and its offset is the systematic offset of the nominal circuit. With mismatch the small-signal CMRR at 0.9 V falls to 59.1 dB in the worst of 30 samples (cmrr_local row), so the record's common-mode figure is that of a nominal part. The common-mode response above about 10 MHz, where the conveyors' common-mode loops ring after a fast step, is not in the model. Noise is absent from transient runs, because ngspice devices are silent in transient.
