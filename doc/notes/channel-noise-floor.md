# Channel: numerical floor under the last ring cycles

In the clean-clone sign-off run the ring shrink at ff_hot came out at 32.5, against 377 at tt,
although the envelope ratio from one ring cycle to the next was about the same (0.50 against
0.53). From the tenth cycle on the x envelope stopped falling and wandered between 0.1 and 0.4 nm.

Cause: at reltol = 2e-3 the held Vctrl jitters by several mV from period to period at ff_hot
(+5, -8.5, +3.5 mV in the last periods), which keeps shaking the mass. The same deck rerun at
reltol = 5e-4 held Vctrl within 1 mV over the last periods, gave a shrink of 373 and an envelope
ratio of 0.48 a cycle, and took 1406 time points a period.

Fix: none in the circuit. The channel keeps reltol = 2e-3 to stay under 1000 time points a period
and 15 minutes a run, so its ring_shrink is a lower bound where the floor sets the last cycle, and
decay_per_cycle, which is fitted above 5 % of the first envelope, is the figure to compare across
corners and with the model.
