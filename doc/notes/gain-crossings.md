# Gain stage: what the corner crossings showed

gain_ac, kd_tran, trim and gain_overload were run once at the crossings, outside CI, with signoff sim and --at on 2026-12-20 (schematic). The passive crossings came from a scratch configuration with two more corners, ss transistors with low R and C at 1.62 V and -40 C, and ff transistors with high R and C at 1.98 V and 85 C. Every differential and common-mode margin held (63.1 deg and 78.0 deg at the worst), and the trim range covered 15 mV everywhere (16.4 mV at the least, ss at 85 C).

Three things missed. At ss, 85 C and 1.62 V the OTA gain falls to 40.9 dB and kd to 7.03, under the 7.2 row. The limit threshold follows the lvt replica against a regular sense device, so it moves with process more than with temperature: the outputs stayed within 0.18 V of VB at ss, 85 C (Vctrl limited at 176 mV, under the 200 mV row) and reached 0.38 V at ff, -40 C. The trim step from 01111 to 10000 had the wrong sign at every slow, cold point (ss -40 C at both supplies and both VB, and ss with low R and C), as at ss_cold.

A regular replica against a 4 um hvt sense held the limit between 0.21 and 0.30 V at tt, ss_cold, ff_hot, ss 85 C, ff -40 C and ff 85 C 1.62 V, but the hvt sense is in strong inversion and loads the outputs while the stage amplifies, so kd fell to 7.46 at tt and memory_mv grew from -7.7 to -12.5 mV. Cutting its amplify-mode replica current to about 15 nA brought kd back to 7.67 only. That version is not in the cell.
