# Derivative: memory lost when the gain stage saturates

Large steps broke the damping. In 100-period channel runs at tt an 8 g step on z gave an envelope
ratio of 0.85 a ring cycle (0.5 at 1 g), and a 16 g step on x made the ringing grow by 1.03 a cycle
until x passed 600 nm. The gain-stage outputs sat on the rails with their common mode off VB, and
the large held plate voltages dragged the other axes by up to 20 nm.

The derivative keeps S[n-1] as charge on the hold node Y, which is coupled to the gain stage's
summing node through the 1 pF input capacitor C1. Y is released from node X at R.t11 and delivers
-C1 alpha S[n-1] when it joins the clamped X at R.t3 of the next read, after the autozero at R.t1.
That is exact only while the summing node sits at virtual ground at R.t11 and just before the next
autozero. When the stage cannot deliver kd (S[n] - S[n-1]) at those instants, the summing node is
displaced by dV. Y is then stored with an error of about C1/(Cs + C1 + Cp) dV, and the autozero
moves the floating Y by a further -C1/(C1 + Cp) dV, so the next S[n-1] is wrong by roughly 0.9 dV
in S. The stage between R.t3 and R.t5, where its output demand is -kd S[n-1], may saturate
harmlessly, because no charge leaves the summing node.

A block run shows it (gain_overload with S stepping -0.35, -0.236, -0.10, -0.02, 0, 0 V in
successive periods, tt, schematic, signoff sim on 2026-12-20). The held Vctrl should read -limit,
+limit, +limit, +limit, +0.16 V and 0. With the output limit of the gain stage at about 0.26 V it
read -262, -260, -81, +253, +249 and +242 mV. It kept its limited value for two periods after the
input had reversed, and 240 mV stayed behind with no input at all. In the loop that is about a
period of extra delay at large amplitude, which is why the ringing grows.

Attempt 1, an output limit in the gain stage (about VB +- 0.27 V, see gain-output-limit.md), kept
the outputs off the rails and the common mode within 15 mV, but it made the summing node leave
virtual ground at a lower signal. The 8 g step on y then rang without decay at ff_hot (1.035 a
cycle), and the 16 g step on x grew by 1.055 a cycle at tt. It is not in the channel.

Attempt 2, which the channel keeps: kd lowered from 8 to 4 (the feedback capacitors from about 30
to about 60 fF). The stage's output then stays in range at the hold instants up to about 7 g of
ringing, which covers the 8 g step, and beyond that the excess at the hold instants is half as
large. Runs of the range and overload testbenches with this change alone (gain stage and C2V as
they stood before the trim and C2V repairs, signoff sim, schematic, 2026-12-21):

| Testbench and corner | Driven axis: shrink, ratio a ring cycle | Other axis | Largest displacement |
|---|---|---|---|
| range, 8 g y step, ss_cold | y: 49, 0.739 | 0.97 nm | 13.6 % of the gap |
| range, 8 g y step, ff_hot | y: 280, 0.652 | 0.76 nm | 13.2 % |
| overload, tt | x (16 g step): 7.1, 0.828; z (24 g shock): 11.1, 0.760 | y: 10.1 nm | 28.7 % |
| overload, ff_hot | x: 7.9, 0.840; z: 11.0, 0.767 | y: 14.3 nm | 28.6 % |

The range run at tt did not finish within its 40-minute allowance on the loaded machine. Beyond
the range the memory error is still there (the overload decays at 0.83 a cycle instead of about
0.67), the outputs still reach the rails (0.29 and 1.88 V at tt) and their common mode moves by up
to 115 mV. Both need the derivative's holds to be referred to fixed potentials, as in the plan's
ping-pong holds, so that a saturated summing node cannot reach them. An output limit belongs in
the stage only after that, since before it any limit lowers the level at which the memory breaks.

With every repair of this round in the channel (the C2V's wider pair, the gain stage's trim and
autozero changes, kd = 4), the range and overload testbenches gave (signoff sim, schematic,
2026-12-21, range over 60 periods and overload over 80):

| Testbench and corner | Driven axis: shrink, ratio a ring cycle | Other axis | Held common mode |
|---|---|---|---|
| range, tt | y: 16.4, 0.668 | 0.79 nm | 9.7 mV |
| range, ss_cold | y: 8.9, 0.733 | 0.79 nm | 8.7 mV |
| range, ff_hot | y: 23.7, 0.639 | 1.03 nm | 38.7 mV |
| overload, tt | x: 8.5, 0.814; z: 12.6, 0.749 | y: 10.0 nm | 135 mV |
| overload, ss_cold | x: 7.4, 0.821; z: 4.15, 0.861 | y: 6.4 nm | 281 mV |
| overload, ff_hot | x: 9.2, 0.828; z: 12.3, 0.754 | y: 12.1 nm | 87 mV |

The largest displacement was 13.6 % of the gap over the range and 29.1 % in the overload. A 1 g
step's first ring envelope is 14.1 to 14.5 nm at the three corners (channel, same day).

Attempt 3, which the channel keeps: the memory is referred to fixed potentials. The derivative now
samples onto a hold CH whose bottom plate is on vm, and the memory is the charge of that hold
merged with the gain stage's input capacitor C1 (now 0.5 pF). The merged node splits at R.t2,
halfway through the autozero, and joins again at D.t0, one tick after the hold has left the sample
node. Between those instants no switch opens on it, so whatever the summing node does in between
comes back out when the autozero returns it to virtual ground. The memory then follows
m[n] = b S[n] + (1 - b) m[n-1] with b = CH / (CH + C1), and Vctrl = kd (S[n] - m[n-1]), a
difference with a pole at 1 - b.

The pole's lag adds to the half period by which the held force already lags. With CH of 1 pF
(b = 0.67) the full sign-off run on the schematic (2026-12-21, stopped early) gave ring_shrink 22.9,
18.9 and 31.7 at tt, ss_cold and ff_hot, 0.79 to 0.80 a ring cycle against 0.65 to 0.70 before,
and the 8 g range step only 5.1 to 6.0. A sampled model of one axis, fitted to the old design's
0.653 at kd 4, gave 0.766 for b = 0.67 and showed that no kd brings it under 0.68, while b = 0.8
gives 0.70 at kd 4. CH is now 2 pF and Cs 1.2 pF (a = 0.37), which puts 0.75 pF on the C2V in its
read. c2v_ac and c2v_settle carry that load, and gave 70.95 deg and 0.048 % at the worst corner
(signoff sim, schematic, 2026-12-21). The sequencer has one merge bit per axis for it, and the
autozero lasts two ticks (R.t1 to R.t3). A reviewer who had only the specification and the changed
plan worked cases through it before the design work (doc/design_review.rst, rows 25 to 32).

Two faults showed in the gain_overload testbench at ss_cold, where S steps by up to 1 V:

- The hold was 6.7 mV short of the sample node at R.t11 for S = +0.5 V, because a regular nfet
  with 1.62 V on its gate at -40 C has almost no overdrive 0.25 V above vm. samp and merge are now
  lvt nfets.
- The summing node was still 2.4 mV off at the split after a period with an output near ground,
  where the autozero pfet has no overdrive. Each autozero switch now has an nfet half.

With both, the held Vctrl of the second period after the overdrive lies within 2.3 mV of what the
recursion gives from the input sequence alone, at every corner (gain_overload recovery_mv, signoff
sim, schematic, 2026-12-21, b = 0.8). The testbench takes the carry and kd from in-range periods
after the overdrive and checks period 10, the first whose expected Vctrl (about 50 mV) lies well
inside the output limit's knee, with reltol 1e-4, since at the default the carry read from
periods of 50 and 10 mV was off by 2 %.
