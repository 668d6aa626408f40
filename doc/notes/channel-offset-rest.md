# Channel: mass at rest for the offset bench

The first offset runs read several mV of Vctrl that moved between tolerance settings and between
periods.

Cause: with the real transducer the mass was not at rest. Start-up kicks and the plates' mean
force moved it by up to 2 nm, and Q = 2000 kept it ringing, so the derivative saw real motion.

Fix: the rest and wake runs hold the mass on a spring 100 times stiffer and overdamped (k =
350 N/m, f0 = 40.1 kHz, Q = 0.5). The plate capacitance at rest is unchanged, and
the mass then moves by under 0.001 nm.
