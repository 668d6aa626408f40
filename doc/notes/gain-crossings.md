# Gain stage: what the corner crossings showed

gain_ac, kd_tran, trim and gain_overload were run once at the crossings, outside CI, with signoff sim and --at on 2026-12-20 and 21 (schematic, final sizes). The passive crossings came from a scratch configuration with two more corners, ss transistors with low R and C at 1.62 V and -40 C, and ff transistors with high R and C at 1.98 V and 85 C. Every differential and common-mode margin held (63.3 deg and 77.1 deg at the worst), and the trim range covered 15 mV everywhere (16.6 mV at the least, ss at 85 C).

The first pass found kd at 7.03 at ss, 85 C and 1.62 V, under the 7.2 row. The input pair had only about 80 mV across it at every corner, because the weak diode that sets the cascode gate sat only a little above a cascode Vgs. That diode is now 16 um long instead of 4 um, which gives the pair about 0.2 V. kd is 7.23 there now, and memory_mv improved at every corner (-5.2 mV at tt against -7.7 mV).

Two things still miss. The limit threshold follows the lvt replica against a regular sense device, so it moves with process more than with temperature: at ss, 85 C the outputs stay within 0.21 V of VB and Vctrl is limited at 180 mV (under the 200 mV row), and at ff, -40 C the outputs reach 0.38 V. The trim step from 01111 to 10000 has the wrong sign at ss, -40 C (both supplies and both VB), at ss with low R and C and at ff, -40 C, as at ss_cold.

A regular replica against a 4 um hvt sense held the limit between 0.21 and 0.30 V at tt, ss_cold, ff_hot, ss 85 C, ff -40 C and ff 85 C 1.62 V, but the hvt sense is in strong inversion and loads the outputs while the stage amplifies, so kd fell to 7.46 at tt and memory_mv grew to -12.5 mV. Cutting its amplify-mode replica current to about 15 nA brought kd back to 7.67 only. That version is not in the cell.

These crossings were run with the output limit and kd = 8. After the change to kd = 4 without the
limit, only the trim testbench was rerun, at ss -40 C 1.98 V and at ff -40 C, where the code is
now monotonic with 19 and 26 mV of range (signoff sim --at, schematic, 2026-12-21).

With the final stage (kd = 4, merged memory, diode output limit) and the stage's current taken
from the bias cell, the four testbenches were run again at all ten crossings (signoff sim,
schematic, 2026-12-21; table in doc/crossings.rst). kd lies between 3.601 (ff, 1.62 V, 85 C) and
4.25 (ff, -40 C), the trim covers 25.7 mV or more each way, and the margins are 85 deg and 78 deg
at the least. The overload common mode is still missed at ss, -40 C with 1.98 V (48.5 mV) and with
VB 1.176 V (40.9 mV), where the diodes clip only at about 0.36 to 0.39 V.
