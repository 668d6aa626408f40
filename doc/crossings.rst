Crossings of the corners
========================

The locked corners pair slow transistors with cold and low supply, and fast ones with hot and
high supply. Before the corners count as closed, each block's shortest bench was run once, outside
CI, at the crossings that the specification's ranges allow. The runs were ``signoff sim`` with
``--at`` on 2026-12-20, on the schematics with wire-load estimates. Every block kept working and
every row held. The passive-against-transistor crossings (high R and C with fast transistors, low
with slow) were not run, because a corner's passives can't be changed with ``--at``.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C, 1.62 V
     - ss, -40 C, 1.98 V
   * - c2v_settle (error_pct, at most 0.2 %)
     - 0.028
     - 0.033
     - 0.020
     - 0.030
   * - c2v_ac (pm_deg, at least 55 deg)
     - 68.6
     - 84.9 (at 1.62 V)
     - 65.2
     - not run
   * - gain_ac (pm_deg, at least 55 deg)
     - 70.6
     - 69.4
     - 71.6
     - 67.8
   * - startup (time_us, at most 30 us)
     - 27.1
     - 15.3
     - 16.1
     - 25.5
   * - excitation_tran (skew_ns, settle_ns)
     - 0.83, 155
     - 1.15, 117
     - 0.21, 120
     - 1.81, 149

The c2v_ac column at ff and -40 C was run at 1.62 V, and c2v_ac was not run at ss, -40 C and
1.98 V. The ss, 85 C start-up time of 27.1 us is the closest any crossing comes to its limit.
