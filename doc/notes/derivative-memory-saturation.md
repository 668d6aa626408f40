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
