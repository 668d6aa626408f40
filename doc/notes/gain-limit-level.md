# Overload at the corner crossings: the limit's level and the C2V's recovery

The diode limit (gain-output-limit.md) clips Vctrl where the lvt pfets' threshold lies: about
0.36 to 0.39 V on slow, cold silicon and 0.17 to 0.21 V on fast, hot silicon. The range and
overload testbenches at all ten corner crossings (doc/crossings.rst, signoff sim, schematic,
2026-12-21) show the two ends failing in opposite ways:

- Where the clip is low (85 C, fast silicon, or 1.62 V with VB 1.176 V), the 24 g shock on z is
  damped by a clipped force for most of the run, and z's shrink in 80 periods falls to 2.5 to 4.2
  against 4.5 (2.90 at ff_hot).
- Where the clip is high (-40 C), the outputs swing about 0.4 V either side of VB, and the held
  common mode moves by 41 to 48 mV against 30 in gain_overload, which has no other axis and no
  mass. In the channel it moves by 57 to 65 mV against 50 there, but not only on the clipped
  axis (below).
- At ff_hot with VB 1.224 V both happen (z 3.06, common mode 86.9 mV).

The range testbench (8 g) held every row at every crossing, since Vctrl there stays under the clip.

The held common mode of the overload runs was read again at every phase end, axis by axis, from
the saved waveforms (a scratch script with the channel driver's own instants). Its worst values
come in three patterns, so the channel's common-mode misses are not the limit's level alone:
- ff_hot with VB 1.224 V: x and y rise together to about +85 mV at the end of z's reset phase
  and keep it through x's read, in several periods from 233 us after the step on; z's own stays
  within 44 mV. ff at -40 C: all three axes move together by 45 to 57 mV at the end of z's reset
  phase, 233 us after the step.
  Tick by tick (phase ends read 5 ns before each tick), both start in a reset phase that follows
  a read of nearly full range. At ff_hot (the locked corner, clean-clone CI run at ff386d2) z's
  read ends with the C2V output at 0.99 V; at z's D.t0 and D.t1, while the CMFB refresh runs, the
  C2V resets and z's plate 2 returns from ground to VB (VB supplies 29 uA through its 1 kOhm for
  a tick), x's and y's common mode jump by 120 to 150 mV; after z's plates join its stage at D.t3
  they settle about 50 mV above where they were and stay there until the next refresh of their
  own. At ff, -40 C the C2V output is still slewing back from about 1 V late in z's reset phase
  (to 0.01 V and up again over five ticks), and every axis's common mode swings with it, -125 to
  +70 mV, with no step of VB's current at those ticks.
  A run of the same overload at ff_hot for 12 periods from a scratch copy of the channel driver
  that also saves the mass, VB, vm, vmq and the CMFB control nodes (signoff sim, schematic,
  2026-12-21) shows the path. At z's D.t0 the C2V's reset switch joins its output, still at
  0.99 V, to the mass, which jumps from 0.588 V to 0.77 V and follows the output back over about
  two ticks; x's and y's plates sit on their stages and carry the kick to their outputs (+140 to
  +170 mV of common mode). VB, vm and vmq move by under 30 mV, 2 mV and 5 mV. The CMFB refresh
  runs on the same two ticks, so it stores the kicked common mode: once the mass is back at
  0.587 V and x's CMFB control node back at 0.972 V, x's and y's outputs sit 52 mV higher than
  before, until the next refresh. How large the kick is after ordinary reads was not looked at.
- ss at 1.98 V and -40 C: z, holding a clipped Vctrl of about 360 mV, sits 52 to 65 mV low at the
  end of x's read, in many periods.
- ss with low R and C: z sits about 50 mV high at the end of its own read, with a near-zero Vctrl.

Causes. z's shrink: the limit level is a device threshold, which falls by about 0.2 V from slow,
cold to fast, hot silicon, while the overload rows hold only in a narrow band of levels. No size of
the diodes fixes both ends: longer ones raise the level everywhere and trade kd at the fast
crossing for common mode at the cold one. The channel's common mode at ff_hot: the mass kick of
the C2V's reset after a full-range read, stored by the CMFB refresh that shares its ticks (shown
above for ff_hot; the other crossings' patterns were read only at phase ends and ticks).

Open fixes. For z's shrink, a limit level set by a reference, near 0.3 V at every corner. A clamp
device on each output whose gate comes from a replica of itself biased on VB cancels the
threshold, and leaves the level to whatever sets the replica's offset from VB. A level shift of I R from the bias block is PTAT
(0.23 V at -40 C for 0.3 V at 27 C), which would move the failure to the cold corner; the offset
has to come from a VB-referred divider or a PTAT-plus-threshold sum. For the common mode, a CMFB
refresh a few ticks after the C2V's reset edge, once the reset holds the mass again, or a C2V
output bounded so that the reset cannot kick the mass. Each changes a block's function or the
tick table, so a fresh review of the changed plan comes first.
