# Vm fast path and the rest shift under plate kicks

A slow, accurate loop around the Vm buffer must keep the average of vm at VB/2. The plates put about 0.96 pC onto vm three times a period, always in the same direction, so the level vm rests at before each kick ends up below VB/2 by the mean of the kick excursion. That mean is the kick charge times the DC output impedance of the fast path, divided by the 11.1 us between kicks. With the present buffer (6 pF, 0.5 uA class-A output, 2 MOhm at x) the excursion averages 0.79 mV above rest at tt, which is an effective conductance of about 110 uS. A slow loop around it would therefore rest 0.8 mV low, whatever its own accuracy. A larger decoupling capacitor makes the kick smaller but leaves this shift unchanged, because the area under the excursion depends only on the conductance.

We raised the conductance with 30 pF on vm, a 2 uA output stage (xb7 W 16, xb6 W 8) and 4.4 MOhm at x. Without further change this loop rang. With 3 uA it recovered to 0.11 mV by R.t3 at tt, but sat 8.6 mV low at ss_cold and 7.1 mV high at ff_hot at R.t3, because the x pole lies far below the crossover. About 10 kOhm of res_high_po (W 1, L 30) in series with the 30 pF adds a zero that restores the margin. The 131 mV spike at the switch edge that this causes is over within about 40 ns, long before any clamp closes.

| case, 2 uA output, 30 pF with 10 kOhm | tt | ss_cold | ff_hot |
|---|---|---|---|
| vm at R.t3 minus rest (mV) | -0.07 | 0.18 | 0.01 |
| mean excursion above rest (mV) | 0.23 | 0.35 | 0.18 |

The output stage then costs 1.5 uA more than today. Cutting the capacitor to 10 pF, so that vm charges faster at start-up, brought R.t3 back to 2.4 mV at ss_cold (3.6 mV with 20 kOhm in series), so the fast path needs the large capacitor.
