# C2V reset slew with degenerated folding sinks

With poly degeneration on every nfet copy of ibias (tried for the read noise, see c2v-noise-read-path.md), the C2V met every block row at tt, ss_cold, ff_hot and the crossings. In the channel at ss_cold (signoff sim channel, schematic, 2026-12-20) the ringing grew by 1.007 a cycle instead of decaying, while tt and ff_hot still damped (ring_shrink 69 and 147).

The C2V output fell to about 0.11 V at the start of each reset phase and climbed back at about 0.2 V/us, so it never reached vmq before the next read. At D.t0 and D.t1 the plates of the axis just read put about 0.6 pC onto the mass, and in reset the first stage must move the 9.8 pF of reset compensation plus the 1.1 pF Miller capacitor. Its slew current is the folded current, which the degeneration had brought from 2.0 to 1.4 uA at ss_cold. None of the block testbenches catches this, because the settling testbench holds reset from power-up and the loop testbenches are small-signal.

The degeneration was taken out again, and the core is back to the folded current that the channel runs with. With the wide input pair and the 1.1 pF Miller capacitor kept, the channel damps at all three corners (signoff sim channel, schematic, 2026-12-20): decay per ring cycle 0.519 (tt), 0.543 (ss_cold) and 0.464 (ff_hot), ring_shrink 21, 345 and 361, supply 26.1 uA at tt. The tt shrink is set by the numerical floor under the last ring cycles (0.63 nm, see channel-noise-floor.md). A lasting fix needs a reset-phase slew case in c2v_settle (a read followed by the D.t0 and D.t1 plate moves), and more slew current in reset before the sinks can be degenerated.
