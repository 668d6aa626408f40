# C2V reset lost in the channel at ss_cold

With the unit-device core as first committed (low-threshold nfet compensation switch of W 2, output sink of 14 units), every C2V block row held, but a 12-period channel run at ss_cold (scratch configuration, schematic, 2026-12-21) never settled a reset. At the start of each reset phase the plates kicked the mass up by about 0.4 V. The output then took 5 us or more to come back and undershot to 0.1 V, so reset opened with the mass 0.1 to 0.3 V off vmq and the next read pinned the output at the supply. The x axis drifted off and grew to 51 nm before the step. The ff_hot run was normal.

Copies of the channel deck stopped at 150 us, with the C2V's internal nodes saved, showed the cause. While the output is high, stage1 sits near vdd and the output falls only as fast as the output sink can discharge the mass and whatever compensation is still connected. The standard nfet switch of the earlier core has over 100 kOhm above 0.77 V at ss_cold, so it drops the 9.8 pF out during the kick and the loop returns quickly. The low-threshold switch kept the 9.8 pF on the output. The earlier core with only that switch changed lost its reset in the same way, and the unit-device core with the standard switch but 14 output units (2.5 uA at ss_cold, against 3.2 uA before) still failed.

The compensation switch is back to the standard nfet of W 1, and the output sink is 18 units (3.2 uA at ss_cold), as in the earlier core. With both, the 150 us run at ss_cold settles every reset within about 3 us, as the earlier core does. The 12-period channel run then kept x at rest up to the step at ss_cold and ff_hot, and the ring's peak after the 1 g step fell from 13.9 to 10.8 nm over one ring cycle at ss_cold and from 12.8 to 9.2 nm at ff_hot. The channel bench itself prints no ring figures from so short a run, so the 100-period run is still needed. Note that the switch's loss of drive above 0.77 V is now part of the design, and no block testbench covers it, because c2v_ac is small-signal and c2v_settle never kicks the mass during reset.

## A standard switch of W 2 (2026-12-21)

c2v_pm_deg takes the reset margin with the output at 0.77 V, where the W 1 switch has about
129 kOhm at ss_cold and the reset configuration keeps only 30.4 deg (extracted). A scratch copy with
the standard nfet at W 2 in the netlist and the drawing met the row at every corner
(`signoff run signoff/c2v_core.toml` in the copy: DRC, LVS and pex passed, pm_deg 72.8 / 63.3 /
67.9 deg at tt / ss_cold / ff_hot on the extracted core; c2v_ac on the schematic at ss_cold 67.5
deg, against 35.2 deg with W 1). A 14-period channel run at ss_cold on that extracted core
(scratch configuration, signoff sim) lost the reset in the same way as the low-threshold switch:
the C2V output swung from 0.02 V to 1.0 V in every period from period 1 on (0.23 V to 0.76 V with
W 1 in the same run), and y and z, at rest, moved by 3 to 7 nm (0.5 nm with W 1). The switch's
conductance at the top of the reset excursion and its drop-out during the plate kick cannot both be
had from its width, so W 1 stays and the row stays open. This is the second attempt on the row,
after the low-threshold switch.

## A smaller nulling resistor (2026-12-22)

The switch's resistance at 0.77 V adds to the 33 kOhm nulling resistor in series with the 9.8 pF,
so a smaller nulling resistor would lower the total while the switch, and with it the drop-out that
the channel's reset needs, stays as it is. c2v_ac on the schematic core (signoff sim in a scratch
copy, 2026-12-22), the reset margin with the output at 0.77 V and at the rest level:

| nulling resistor | tt, 0.77 V / rest | ss_cold, 0.77 V / rest | ff_hot, 0.77 V / rest |
|---|---|---|---|
| L 34, 33 kOhm (as drawn) | 73.1 / 78.3 | 35.2 / 83.3 | 71.8 / 73.8 |
| L 17 | 80.5 / 77.1 | 38.3 / 82.5 | 78.7 / 77.7 |
| L 8 | 59.2 / 54.5 | 40.3 / 63.9 | 55.5 / 54.3 |

At ss_cold the margin at 0.77 V gains only 5 deg while the rest-level margins at tt and ff_hot fall
below 55, so the switch's own resistance, not the resistor, sets the margin there. The resistor
stays at L 34. This is the third attempt on the row. What is left is to keep the output from
reaching 0.77 V: a reset phase in which the plates' return to VB does not put 0.6 pC on the mass
through the C2V, for example the mass held on vm by its own switch over D.t1, which changes the
tick table.
