Crossings of the corners
========================

The locked corners pair slow transistors with cold and low supply, and fast ones with hot and
high supply. The specification's ranges allow other combinations, so each block's shortest
testbench was run once, outside CI, at the crossings below. The runs were ``signoff sim`` on the
schematics with wire-load estimates, with ``--at`` for supply, temperature and VB, and with a
scratch configuration under build/ (not committed) that adds corners for the passive crossings,
since a corner's resistor and capacitor models can't be changed with ``--at``.

The gain-stage and channel runs of 2026-12-21 took all ten crossings as corners of one scratch
configuration that includes signoff/woodamp.toml. Each is a process with supply, temperature,
resistor and capacitor models and VB:

- ss, 1.98 V, -40 C: ss, 1.98 V, -40 C, R and C high, VB 1.224 V
- ff, 1.62 V, 85 C, VB 1.224 V: ff, R and C low
- ss, 85 C: ss, 1.62 V, R and C high, VB 1.224 V
- ff, -40 C: ff, 1.98 V, R and C low, VB 1.176 V
- ss transistors, low R and C: ss, 1.62 V, -40 C, VB 1.224 V
- ff transistors, high R and C: ff, 1.98 V, 85 C, VB 1.176 V
- tt, 1.62 V, VB 1.176 V and tt, 1.98 V, VB 1.224 V: 27 C, typical R and C
- ss_cold with VB 1.176 V and ff_hot with VB 1.224 V: the locked corners with VB at the other
  extreme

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
final stage (merged derivative memory, kd = 4, diode output limit), the stage's current taken from
the bias cell and the control sources written by tools/block_controls.py (signoff sim with a
scratch configuration of the ten crossings, schematic). Every phase margin, every trim row and kd
held. The overload common-mode row was missed at two crossings, through the output limit's diodes,
whose threshold falls with fast silicon and heat and rises with slow silicon and cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - stage current (uA)
     - gain_ac PM / CM PM (deg)
     - kd
     - trim up / down (mV)
     - overload Vctrl peak (mV)
     - overload CM peak (mV)
     - recovery (mV)
   * - ss, 1.98 V, -40 C
     - 0.383
     - 85.0 / 78.1
     - 3.84
     - 31.2 / 30.6
     - 390
     - 48.5 (missed)
     - -1.25
   * - ff, 1.62 V, 85 C, VB 1.224 V
     - 0.665
     - 87.8 / 81.1
     - 3.601
     - 35.4 / 33.9
     - 180
     - 16.1
     - -4.61
   * - ss, 85 C
     - 0.553
     - 90.4 / 80.2
     - 3.71
     - 28.8 / 26.0
     - 255
     - 11.1
     - -0.26
   * - ff, -40 C
     - 0.464
     - 85.9 / 79.3
     - 4.25
     - 45.0 / 42.7
     - 311
     - 24.5
     - -0.61
   * - ss transistors, low R and C
     - 0.508
     - 88.1 / 78.0
     - 4.14
     - 37.8 / 36.6
     - 355
     - 20.3
     - 0.38
   * - ff transistors, high R and C
     - 0.502
     - 87.6 / 81.1
     - 3.76
     - 27.3 / 25.7
     - 207
     - 18.0
     - -0.38
   * - tt, 1.62 V, VB 1.176 V
     - 0.506
     - 87.6 / 80.3
     - 3.95
     - 35.2 / 32.6
     - 264
     - 11.4
     - -0.32
   * - tt, 1.98 V, VB 1.224 V
     - 0.531
     - 86.3 / 79.7
     - 3.99
     - 37.5 / 34.4
     - 294
     - 13.2
     - -0.29
   * - ss_cold with VB 1.176 V
     - 0.360
     - 87.7 / 78.5
     - 3.79
     - 26.9 / 26.0
     - 357
     - 40.9 (missed)
     - -0.19
   * - ff_hot with VB 1.224 V
     - 0.693
     - 86.6 / 80.2
     - 4.12
     - 39.9 / 37.6
     - 213
     - 18.7
     - -1.37

At slow and cold the diodes clip only at about 0.36 to 0.39 V, and with 1.98 V or VB 1.176 V the
common mode then moves by 41 to 48 mV. At fast, 85 C and 1.62 V the diodes conduct in weak
inversion at a 43 mV Vctrl, which the stage supplies through its small loop gain (Cf is about
17 fF), so kd falls to 3.601, at the edge of its row; without the diodes kd was 4.07 there
(scratch copy, signoff sim, schematic, ideal current, 2026-12-21). Longer diodes trade one for the
other: W 10, L 2 gave kd 3.72 at the fast crossing and 68 mV at ss, 1.98 V, -40 C, and W 5, L 2
gave 3.79 and 75 mV (ideal current). The misses are listed under crossings in
signoff/pending.

An earlier pass at the same crossings fed the stage an ideal 0.5 uA. It gave kd 3.51 and recovery
-5.75 mV at the fast 1.62 V crossing and common mode 56.3 and 52.7 mV at the two slow ones; the
bias cell gives the stage 0.665 uA and 0.36 to 0.38 uA there.

Channel
-------

The range and overload testbenches ran at all ten crossings on 2026-12-21 with the final circuit
(signoff sim, schematic). The overload testbench integrates with the trapezoidal rule and the range
testbench with gear (doc/notes/channel-range-timestep.md). The first two crossings were run first
with the trapezoidal rule for both; their range runs were repeated with gear. At ss_cold with VB
1.176 V that run stopped on "timestep too small" at 2.08 ms, so its range figures are those of the
trapezoidal run; at ff, 1.62 V, 85 C the gear run gave the figures below (the trapezoidal one gave
7.43, 0.752, 1.72 nm and 74.0 mV).

.. list-table::
   :header-rows: 1

   * - Crossing
     - range: y shrink, ratio a cycle
     - range: other axes (nm), CM (mV)
     - overload: x and z shrink
     - overload: y (nm), CM (mV), gap (%)
   * - ff, 1.62 V, 85 C, VB 1.224 V
     - 7.62, 0.749
     - 1.64, 74.7 (missed)
     - 7.69 and 2.48 (missed)
     - 7.97, 79.7 (missed), 29.9
   * - ss_cold with VB 1.176 V
     - 7.34, 0.754 (trapezoidal; the gear run stopped)
     - 1.21, 4.7
     - 17.8 and 6.27
     - 23.4 (missed), 52.8 (missed), 29.4
   * - ss, 1.98 V, -40 C
     - 9.10, 0.730
     - 4.06, 46.4
     - 18.39 and 12.50
     - 9.55, 65.3 (missed), 29.2
   * - ss, 85 C
     - 7.27, 0.753
     - 1.14, 4.1
     - 17.23 and 3.47 (missed)
     - 7.21, 10.0, 29.6
   * - ff, -40 C
     - 15.21, 0.679
     - 1.43, 33.5
     - 37.62 and 8.94
     - 7.73, 57.2 (missed), 29.3
   * - ss transistors, low R and C
     - 15.46, 0.677
     - 1.26, 21.5
     - 57.57 and 11.80
     - 7.43, 60.8 (missed), 29.2
   * - ff transistors, high R and C
     - 5.85, 0.776
     - 1.44, 47.1
     - 7.53 and 2.60 (missed)
     - 6.75, 47.1, 29.8
   * - tt, 1.62 V, VB 1.176 V
     - 9.60, 0.723
     - 1.12, 8.7
     - 25.67 and 4.15 (missed)
     - 6.32, 20.1, 29.6
   * - tt, 1.98 V, VB 1.224 V
     - 12.10, 0.701
     - 1.31, 9.8
     - 34.17 and 6.67
     - 7.02, 10.4, 29.4
   * - ff_hot with VB 1.224 V
     - 11.47, 0.704
     - 1.61, 44.7
     - 22.42 and 3.06 (missed)
     - 8.07, 86.9 (missed), 29.7

The range testbench met every row at the eight later crossings (worst shrink 5.85 and 0.776 a ring
cycle with fast transistors and high R and C, common mode 47.1 mV there). The overload testbench
splits along the output limit's level. Where the diodes clip low (hot or fast silicon, or low
supply) the shock on z is damped by a clipped force and z's shrink falls to 2.60 to 4.15 in
80 periods; where they clip high (cold silicon) the held common mode moves by 57 to 65 mV, and at
ff_hot with VB 1.224 V both happen. The common-mode moves are not all on the clipped axis: at
ff_hot with VB 1.224 V and at ff, -40 C several axes move together at the end of z's reset phase
(doc/notes/gain-limit-level.md). The mass never passed 29.9 % of the gap and y stayed within
9.6 nm at these eight crossings. A limit set by a reference rather than a threshold is the open
step (signoff/pending, crossings).

CMFB refresh moved out of the reset kick
----------------------------------------

The overload testbench ran again at the three crossings where its held common mode had missed
worst, with the refresh moved from D.t0 to D.t2 to D.t3 to D.t8 and the earlier C2V core and bias
block (signoff sim, schematic, 2026-12-21, commit 5d6a633). The refresh now ends at D.t11, with the
drawn unit-device core and the filtered gain-stage bias, and that design has not been run at the
crossings yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - held common mode, refresh D.t0 to D.t2 (mV)
     - refresh D.t3 to D.t8 (mV)
     - x shrink
     - z shrink
   * - ff_hot with VB 1.224 V
     - 86.9
     - 15.9
     - 14.9
     - 3.07
   * - ff, 1.62 V, 85 C
     - 79.7
     - 17.8
     - 7.28
     - 2.45
   * - ss, 1.98 V, -40 C
     - 65.3
     - 136.5
     - 89.3
     - 17.7

At ss, 1.98 V, -40 C the C2V's reset had not brought the mass back by D.t8. It was near 0.88 V
through D.t3 to D.t6, fell to 0.03 V at D.t9 and was still 80 to 100 mV low when the next read
began, so the refresh stored the excursion. The refresh to D.t11 answers the locked corners, but the
reset recovery at this crossing is longer than the phase (doc/notes/gain-cmfb-refresh-ticks.md).
