# C2V testbenches with held plates and a read after a reset

Both C2V testbenches tied the four y and z plates to an ideal VB. In the channel those plates sit on
their gain stages through the excitation's transmission gates, and a holding stage is a far weaker
source at the loop's frequencies than VB, so the mass node looked larger than it is. The settling
testbench also read only once, after ten phases of reset from power-up, so the reset-slew failure
at ss_cold (see "C2V reset slew with degenerated folding sinks") passed it.

## What the testbenches do now

In both testbenches each of the y and z plates (0.495 pF to the mass, 40 fF of wire) is placed on a
gain stage through a real excitation block with g closed. The stages take their current from the
ib_gy and ib_gz outputs of the bias cell, hold with autozero, CMFB refresh and force open, and run
at trim code 10000. A derivative copy gives each stage its merged hold on vm. The derivative loads
on the C2V output and the 2.33 pF pad are as before.

c2v_ac needs the holding stages at their operating point in .op, but their summing, CMFB and hold
nodes float. We give them DC-only paths as gain_ac and the noise testbench do. Inductors of 1e12 H
carry the autozero level to the summing nodes and vm to the holds, and a behavioural CM loop feeds
cmc through another. They open above a few Hz, so the stages hold at the loop crossover, and the
1 Hz open-loop gain moved by only 0.005 dB at tt. Forcing the stages for the .op was not used,
because the force switches would also tie the outputs to VB in the .ac. c2v_ac has a third
configuration, reset at the top of the reset excursion. Its reference input is driven to 0.77 V
through 1 kOhm, so the unity-feedback loop sits with the mass and the output there. pm_deg is the
worst of the read, reset and reset-top margins, and pm_reset_high_deg prints the last one.

With the held stages in all three configurations Newton fails at ss_cold without the starting
guesses on the core's internal nodes, even though each configuration converges alone. The guesses
are the ones the testbench already had, plus a set for the reset-top core with its tail 0.17 V
higher.

c2v_settle now reads x twice. The read at phase 10 is followed by its reset phase on the tick
table (C2V reset at D.t0, plate 2 to VB at D.t1 with plate 1 still on VB, both plates back at D.t3,
CMFB refresh from D.t3 to D.t11), and x is read again in phase 12 with the same displacement. Each
read is judged as before: baseline 5 ns before R.t4, signal 5 ns before R.t11, against the charge
that the x plates moved between those instants over Cfb, with the 0 g shift of the same read taken
out. error_pct is the worst of the four 8 g reads (both signs, first and second read). The 16 g
errors are printed apart, as before. The held stages are forced for the first six phases, and y and
z take their stages at tick 3 of phases 7 and 9.

## Figures

Runs: signoff sim c2v_ac and c2v_settle, schematic, 2026-12-21. "Before" is the testbench of
commit 5d6a633 on the same core.

| Figure | Limit | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| c2v_ac.gain_db (dB) | at least 70 | 88.41 | 88.41 | 90.42 | 90.21 | 85.13 | 85.12 |
| c2v_ac.pm_deg (deg) | at least 55 | 74.86 | 78.42 | 82.41 | **42.43** | 70.95 | 76.88 |
| read margin (deg) | | 79.43 | 86.64 | 82.41 | 88.88 | 79.24 | 86.21 |
| reset margin (deg) | | 74.86 | 82.14 | 88.12 | 95.43 | 70.95 | 78.33 |
| pm_reset_high_deg (deg) | | | 78.42 | | **42.43** | | 76.88 |
| read feedback factor | | 0.0858 | 0.0978 | 0.0958 | 0.1021 | 0.0762 | 0.0906 |
| read crossover (MHz) | | 0.770 | 0.876 | 0.544 | 0.580 | 0.866 | 1.028 |
| c2v_settle.error_pct (%) | at most 0.2 | 0.0408 | **0.2258** | 0.0321 | **0.2666** | 0.0484 | 0.0769 |
| first read, worse 8 g sign (%) | | 0.0408 | 0.0401 | 0.0321 | 0.0116 | 0.0484 | 0.0493 |
| second read, worse 8 g sign (%) | | | 0.2258 | | 0.2666 | | 0.0769 |
| second read, 16 g (%) | | | 0.248 | | 0.145 | | 0.0768 |
| shift of a 0 g read, first and second (mV) | | -0.21 | -1.41, -0.96 | -0.41 | -1.58, -1.79 | -0.27 | -3.06, -2.84 |
| top of the reset excursion (V) | | | 0.758 | | 0.739 | | 0.724 |

The excursion in c2v_settle tops at 0.72 to 0.76 V, a little below the 0.77 V of the channel at
ff_hot, where the x plates return to a stage that holds Vctrl rather than to VB. The reset-top
configuration therefore uses 0.77 V at every corner.

The held plates raise the read feedback factor by 7 to 19 %, because the mass node looks about
0.7 pF smaller at the crossover. The read and reset margins grow with it.

## Rows that are missed

The reset-top margin at ss_cold is 42.4 deg against 55. The reset compensation reaches the output
through a single nfet (xcomp_switch). At 0.77 V its source is 0.17 V higher than in reset, the
body effect puts its threshold at 0.96 V against 0.85 V of gate drive at -40 C and 1.62 V, and its
resistance rises from 6.2 kOhm to 129 kOhm in series with the 33 kOhm nulling resistor. The 9.8 pF
then no longer sets the crossover, which moves from 1.1 to 1.7 MHz. At tt and ff_hot the same
configuration keeps 78 and 77 deg.

The second read misses at tt with 0.226 % and at ss_cold with 0.267 % (8 g, positive sign in both),
against 0.040 % and 0.012 % for the first read. At ff_hot it holds with 0.077 % (first read
0.049 %). The error depends on the displacement, because
the 0 g shift of the same read is taken out. The held plates are not the
cause: their summed voltage moves by 1.146 mV during the second read of the 8 g run and 1.139 mV in
the 0 g run (tt, a probe run of the same deck), which is under 0.01 mV at the output. The reset
kick does depend on the displacement, since plate 2 carries its own capacitance from vss to VB at
D.t1 (the excursion tops at 0.743 V for +8 g and 0.752 V for 0 g at tt). What remains of that
transient inside the core when rst opens at R2.t2 then settles during the read. We have not traced
which node holds it.

Both misses are properties of the present core. Neither testbench eases anything to meet them.
