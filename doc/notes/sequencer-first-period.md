# Sequencer: kick at the first read after release

In the first channel runs the x mass was knocked to -2 nm at the first read after reset
release, and rang at Q = 2000 until damping started four periods later.

Cause: in the first period the derivative and gain stages are forced and the C2V had just left
power-down, so the first read drove the C2V output to a rail. When its reset closed, the mass
jumped, and plate 2, floating for that tick, followed it to -0.4 V.

Fix: the first period after release has no reads. The C2V stays in reset and every plate sits on
VB after one open tick. Reads start in the second period, and the plates still wait for the
gain stages until the fifth.
