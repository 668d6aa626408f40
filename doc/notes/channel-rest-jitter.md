# Channel: held Vctrl jumps at rest

With the mass at rest, x's held Vctrl jumped by 6.7 mV (tt) to 11.2 mV (ff_hot) when y's and then
z's plates took their gain stages, and the step runs showed single-period Vctrl steps of 12 to 18
mV on every axis, with kicks of 0.5 to 1 nm on the mass long after a step.

Two simulator settings were the cause, not the circuit. The hold testbench (`channel.py --mode
hold`, the mass at rest for ten periods once every axis has its plates, tt, schematic) shows both:

| Deck settings | Largest Vctrl change, period to period | Spread of S | Drift over the held phases | Points a period |
|---|---|---|---|---|
| reltol 5e-4, default gmin | 6.2 mV | 0.48 mV | 1.05 mV | 1530 |
| reltol 5e-4, gmin 1e-15 | 8.4 mV | 0.58 mV | 0.03 mV | 1530 |
| reltol 2e-3, gmin 1e-15 | 16.7 mV | 1.25 mV | 0.20 mV | 892 |
| reltol 1e-4, default gmin | 1.66 mV | 0.13 mV | 1.05 mV | 2314 |
| reltol 2e-5, default gmin | 1.66 mV | 0.13 mV | 1.05 mV | 4034 |

gmin puts about 1 pA on each summing node of a gain stage (1e-12 S at about 1 V). Over the five
held phases that is 1 mV at the output through the 30 fF feedback capacitor, and it looks like a
drift that starts when the plates connect. S is the difference of two C2V output samples near
0.6 V, and ngspice converges node voltages to reltol times their value, so S jitters by about
reltol x 0.6 V and Vctrl by kd times that. Below reltol 1e-4 nothing changes, so the remaining
1.7 mV is the circuit's own.

Fix: every channel deck sets gmin = 1e-15. The rest, hold and wake runs, which read mV, use
reltol 1e-4. The 100-period step runs keep reltol 2e-3 to stay under 1000 time points a period, so
their held Vctrl carries up to about 17 mV of numerical jitter. That is the floor under the last
ring cycles (channel-noise-floor.md), and their ring_shrink is a lower bound where the floor sets
the last cycle. The hold testbench's rows hold the circuit itself to 5 mV a period and 1 mV of
drift, under mismatch.
