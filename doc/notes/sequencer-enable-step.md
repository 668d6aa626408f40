# Sequencer: step in the first Vctrl of y and z

Waking from power-down with the mass at rest, x's first applied Vctrl was within 0.5 mV of zero,
but y's was -6 to -11 mV and z's -6 to -18 mV over the three corners.

Cause: all three axes took their gain stages in the same period, each at its own D.t3. y's first
Vctrl is kd (S[4] - S[3]), and its S[3] was read with x's plates on VB while S[4] was read with
them on x's gain stage. The held plates of an axis leave about 1 mV in every read of another axis
(the gain stages restore them more slowly than a switch to VB), so that difference stepped by
about 1 mV between the two samples, and by twice that for z.

Fix: y takes its gain stage one period after x, and z one period after y. Both samples behind each
axis's first Vctrl then see the other plates held alike. The wake bench at tt, ss_cold and ff_hot
now gives first Vctrl values within 2.2 mV for every axis.
