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

gain_ac, kd_tran, trim and gain_overload were run at the same crossings on 2026-12-20 and 21,
with the gain stage as it then stood (kd = 8 and an output limit). Every phase margin held, with
63.3 deg differential and 77.1 deg common mode at the worst, and kd stayed within 10 % of its
value at tt everywhere. The limit's level moved too far with process, which is one reason it is
no longer in the stage (doc/notes/gain-crossings.md). After the change to kd = 4 without the limit,
only the trim testbench was run again, at ss, 1.98 V, -40 C and at ff, -40 C, where the code is
monotonic with 19 and 26 mV of range. gain_ac and kd_tran were not rerun at the crossings after
that change, nor trim at ss with low R and C.

Channel
-------

The range and overload testbenches were not run at the crossings.
