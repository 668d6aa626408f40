Crossings of the corners
========================

The locked corners pair slow transistors with cold and low supply, and fast ones with hot and
high supply. The specification's ranges allow other combinations, so each block's shortest
testbench was run once, outside CI, at the crossings below. The runs were ``signoff sim`` on the
schematics with wire-load estimates, with ``--at`` for supply, temperature and VB, and with a
scratch configuration under build/ (not committed) that adds corners for the passive crossings,
since a corner's resistor and capacitor models can't be changed with ``--at``.

Bias block and C2V
------------------

Final sizes (input pair W 140, Miller capacitor 1.1 pF), run on 2026-12-20. Every row held at
every crossing and no block needed mending.

.. list-table::
   :header-rows: 1

   * - Crossing
     - c2v_ac gain (dB)
     - read / reset PM (deg)
     - gm1 (uS)
     - read time constant (us)
     - c2v_settle error (%)
     - startup (us)
     - vm_ac PM (deg)
   * - ss, 1.98 V, -40 C
     - 91.5
     - 82.7 / 87.7
     - 63.0
     - 0.255
     - 0.032
     - 25.6
     - 67.6
   * - ff, 1.62 V, 85 C, VB 1.224 V
     - 84.0
     - 80.5 / 71.6
     - 82.5
     - 0.193
     - 0.048
     - 16.2
     - 66.6
   * - ss, 85 C
     - 86.3
     - 79.1 / 61.4
     - 72.2
     - 0.207
     - 0.034
     - 27.1
     - 63.2
   * - ff, -40 C
     - 89.9
     - 83.4 / 83.8
     - 70.8
     - 0.232
     - 0.049
     - 15.3
     - 69.7
   * - ss transistors, low R and C
     - 90.5
     - 84.8 / 82.6
     - 76.1
     - 0.206
     - 0.035
     - 15.3
     - 69.0
   * - ff transistors, high R and C
     - 85.6
     - 77.8 / 73.1
     - 66.6
     - 0.253
     - 0.041
     - 27.5
     - 65.0
   * - tt, 1.62 V, VB 1.176 V
     - 87.2
     - 80.8 / 75.7
     - 70.8
     - 0.217
     - 0.040
     - 20.7
     - 67.1
   * - tt, 1.98 V, VB 1.224 V
     - 89.2
     - 80.3 / 73.4
     - 77.0
     - 0.197
     - 0.041
     - 20.6
     - 65.5
   * - ss_cold with VB 1.176 V
     - 90.1
     - 83.3 / 91.4
     - 56.8
     - 0.297
     - 0.026
     - 25.6
     - 69.6
   * - ff_hot with VB 1.224 V
     - 85.7
     - 80.3 / 71.2
     - 88.7
     - 0.183
     - 0.048
     - 16.1
     - 65.1

Start-up comes closest to its limit at ff with high R and C (27.5 us of 30).

Gain stage
----------

gain_ac, kd_tran, trim and gain_overload were run at the same crossings on 2026-12-21 with the
final stage (merged derivative memory, kd = 4, diode output limit). Every phase margin and every
trim row held. Three rows were missed, all through the output limit's diodes, whose threshold
falls with fast silicon and heat and rises with slow silicon and cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_ac PM / CM PM (deg)
     - kd
     - trim up / down (mV)
     - overload Vctrl peak (mV)
     - overload CM peak (mV)
     - recovery (mV)
   * - ss, 1.98 V, -40 C
     - 84.1 / 77.2
     - 3.84
     - 31.0 / 30.7
     - 397
     - 56.3 (missed)
     - 0.94
   * - ff, 1.62 V, 85 C, VB 1.224 V
     - 87.9 / 81.5
     - 3.51 (missed)
     - 34.6 / 33.1
     - 171
     - 16.7
     - -5.75 (missed)
   * - ss, 85 C
     - 90.2 / 80.4
     - 3.71
     - 28.9 / 26.0
     - 252
     - 9.9
     - -0.46
   * - ff, -40 C
     - 85.8 / 79.2
     - 4.25
     - 45.2 / 42.4
     - 312
     - 24.8
     - -2.18
   * - ss transistors, low R and C
     - 88.0 / 78.1
     - 4.13
     - 37.8 / 36.6
     - 355
     - 20.0
     - -0.01
   * - ff transistors, high R and C
     - 87.6 / 81.1
     - 3.75
     - 27.5 / 25.8
     - 206
     - 18.0
     - -1.02
   * - tt, 1.62 V, VB 1.176 V
     - 87.5 / 80.3
     - 3.95
     - 35.2 / 32.6
     - 263
     - 10.6
     - -0.56
   * - tt, 1.98 V, VB 1.224 V
     - 86.2 / 79.8
     - 3.99
     - 37.5 / 34.2
     - 292
     - 13.3
     - -0.94
   * - ss_cold with VB 1.176 V
     - 87.6 / 77.4
     - 3.79
     - 26.9 / 26.0
     - 366
     - 52.7 (missed)
     - 0.56
   * - ff_hot with VB 1.224 V
     - 87.0 / 80.8
     - 4.09
     - 39.6 / 37.5
     - 202
     - 19.1
     - -1.79

At fast, 85 C and 1.62 V the diodes conduct in weak inversion at a 43 mV Vctrl, which the stage
supplies through its small loop gain (Cf is about 17 fF), and kd falls by 14 %. Without the
diodes kd was 4.07 there (scratch copy, signoff sim, schematic, 2026-12-21). At slow and cold the
diodes clip only at 0.37 to 0.40 V, and with 1.98 V or VB 1.176 V the common mode then moves by
53 to 56 mV. Longer diodes trade one for the other: W 10, L 2 gave kd 3.72 at the fast crossing
and 68 mV at ss, 1.98 V, -40 C, and W 5, L 2 gave 3.79 and 75 mV. These misses are listed under
gain_crossings in signoff/pending.

Channel
-------

The range and overload testbenches ran at the two crossings where the gain stage came out
weakest, on 2026-12-21 with the final circuit and trapezoidal integration (the range testbench
integrates with gear since, see doc/notes/channel-range-timestep.md). The other eight crossings were not run,
because each of these testbenches takes 30 to 40 minutes on one thread.

.. list-table::
   :header-rows: 1

   * - Crossing
     - range: y shrink, ratio a cycle
     - range: other axes (nm), CM (mV)
     - overload: x and z shrink
     - overload: y (nm), CM (mV), gap (%)
   * - ff, 1.62 V, 85 C, VB 1.224 V
     - 7.43, 0.752
     - 1.72, 74.0 (missed)
     - 7.69 and 2.48 (missed)
     - 7.97, 79.7 (missed), 29.9
   * - ss_cold with VB 1.176 V
     - 7.34, 0.754
     - 1.21, 4.7
     - 17.8 and 6.27
     - 23.4 (missed), 52.8 (missed), 29.4

At the fast crossing the diodes clip Vctrl at about 0.17 V, so the shock on z is damped by a
clipped force and the held common mode moves. At the slow crossing with VB low the y axis was
pushed to 23.4 nm during the overload, against 13 nm for its own 1 g envelope.
