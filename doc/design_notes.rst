Design notes
============

These notes record how each block of IndRailSense was sized, the figures of the design benches that set the sizes, and every design failure met on the way with its cause and fix. Every figure names the run that made it. All of them come from the schematic (SPICE netlists with junction areas and estimated wire loads), because no block is drawn yet.

Bias reference
--------------

The reference is a beta multiplier with a ratio of 5 between its two NMOS devices and a source resistor of five signal units (about 10 kohm). Its two diode devices are the distributed references of every block: ``nb`` is the gate of an nfet_01v8 4/2 carrying the unit current and ``pb`` the gate of a pfet_01v8 20/1 carrying the same current. A weak PMOS pulls a start-up node high while ``nb`` is low and kicks ``pb`` down, and it is overridden once ``nb`` rises. Power-down pulls ``nb`` to VSS and ``pb`` to VDD and grounds the start-up node. Bias-good compares one unit current against a sub-microamp pull-up and is buffered by one inverter.

.. list-table:: Unit current (bias scratch bench, schematic)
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
