# C2V core layout

The C2V core is drawn by layout/c2v_core.py with klayout.db alone, and `make layout` writes build/layout/c2v_core.gds and the picture doc/c2v_core_layout.png. The block is 253.5 um by 185.8 um (47113 um2, most of it the MIM capacitors).

![C2V core layout](../c2v_core_layout.png)

## Placement

Every device group of cells/c2v_core.spice is drawn finger for finger, in rows stacked from the bottom. Each row sits in its own tap ring. A row's gates are taken down on metal 1 to a channel of metal 2 tracks below it, and its source and drain strips are taken up to a channel above it. Every track runs left to the metal 3 trunk of its net, and the 20 trunks stand side by side along the left edge, where the seven ports are labelled on metal 3.

| row, from the bottom | contents | ring |
|---|---|---|
| nfet units 1 | dummy, 13 sink pairs starting with fold_mass, alternating, dummy | ptap, vss |
| nfet units 2 | dummy, 13 sink pairs starting with fold_ref, alternating, dummy | ptap, vss |
| nfet units 3 | dummy and bias_p_sink; cascode_p_sink, the ibias pair, nine driver_sink pairs, dummy | ptap, vss |
| nfet singles | folding cascodes, cascode_n diode, compensation switch, reset_n, rst_inv_n, nulling resistor | ptap, vss |
| pfet units | dummy and bias_p diode; cascode_n_source pair, 14 tail pairs, dummy | ntap, vdd |
| pfet singles | top mirror pair (shared vdd strip), both top cascodes, driver, cascode_p diode, reset_p, rst_inv_p | ntap, vdd |
| input pair 1 | dummy, AABBBBAA, dummy (W 17.5, L 0.5, lvt) | ntap, tail |
| input pair 2 | dummy, BBAAAABB, dummy | ntap, tail |
| capacitors | Miller (23.5 um), reset compensation as 2 x 4 units of 24.65 um, feedback (15.66 um) | none |

A unit with its own drain strip in the netlist (bias_p_sink, cascode_p_sink, the bias_p diode and the dummies) ends a diffusion island, so the unit rows have two islands each. The input pair's n-well is its own, tied to tail by its ring. The capacitors stand over bare substrate. Their bottom plates go down on metal 3 and their top plates on a metal 4 spine to a channel under the row.

## Checks

`signoff run signoff/c2v_core.toml` (signoff 1.6c, 2026-12-21) ended in SIGNOFF OPEN:

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | open, see below |
| pex | 1324 fF of wiring capacitance, parasitics "c" |
| spec | c2v_pm_deg met at every corner on the extracted core |
| faults | c2v_layout_mim_pitch caught by drc |

LVS fails only because cells/c2v_core.spice still holds its two wire-load estimates (cwire_stage1 and cwire_out), which are ideal capacitors that no layout can draw. With those two lines taken out of a scratch copy of the netlist, netgen matches 35 devices and the seven ports, and `signoff extract signoff/c2v_core.toml c2v_core` reports a unique match. The estimates go when the core's layout key is added to the channel's configuration. A scratch layout with the gates of the second pair row crossed (mass on the B fingers) was refused by LVS, with the lvt pfets and the tail, fold_mass and fold_ref nets unmatched.

The c2v_ac testbench probed two devices by name (the input pair's gm and the ibias diode's current), and an extracted netlist has no such names. It now takes ibias_ua from a 0 V source in the core's ibias pin and no longer prints gm1_us.

c2v_ac on the extracted core (same run), against the schematic figures in the notes on drawn units:

| corner | pm_deg (deg) | schematic pm_deg (deg) | read PM (deg) | reset PM (deg) | gain_db (dB) | read GBW (MHz) |
|---|---|---|---|---|---|---|
| tt | 68.1 | 73.3 | 78.5 | 68.1 | 86.6 | 9.08 |
| ss_cold | 71.0 | 75.7 | 78.3 | 71.0 | 91.6 | 6.50 |
| ff_hot | 65.4 | 71.3 | 79.6 | 65.4 | 80.2 | 11.9 |

The reset configuration loses about 5 deg. The largest wiring capacitances are 265 fF between ibias and vss (the long gate tracks of the unit rows), 224 fF between comp_cap and stage1 across the reset compensation array, and 31 fF between mass and out, which adds about 6 % to the 500 fF feedback capacitor.

## Rules that needed care

- Magic counts metal 4 over a MIM's bottom plate as wiring in parallel with the capacitor. A full metal 4 sheet on the top plates gave 436 fF across the reset array, so the top plates are reached by 0.6 um strips every 4 um and a spine. Together with the mass trunk moved away from the out trunk, this took mass to out from 51 fF to 31 fF.
- Unrelated metal 3 must stay 1.34 um from capm in Magic (capm.11), and the KLayout deck keeps metal 2 and vias 0.14 um from it. The capacitor channel therefore starts 2.5 um under the plates, and nothing but metal 3 lies under capm.
- Contact rows are centred on the 5 nm grid. Centring them on an odd span gave off-grid licons in the rings at first.
- The poly resistor follows the kit's generator: 2.1 um heads with a 2.0 um by 0.19 um licon each, RPM 1.27 um wide, and the poly.res marker over the 34 um body only. Magic then extracts res_high_po_0p35 with l = 34.
- NPC is drawn over every row of poly contacts, although neither deck flags a poly contact without it (the KLayout rule licon.15 only checks the enclosure where NPC exists).

## The extracted core in the channel

The core's layout key is in signoff/woodamp.toml, and its netlist no longer carries wire-load
estimates. With the 31 fF between mass and out, an unpowered copy of the extracted core measures
534.7 fF between its output and the mass at tt (a scratch AC deck from the c2v_settle run folder,
2026-12-21), so the C2V's gain is about 6 % below that of the 500 fF MIM alone. c2v_settle had
taken its reference from a copy of the MIM and read that 6 % as a settling error (5.1 to 6.6 % on
the extracted core). It now takes the feedback capacitance from an unpowered copy of the core,
which on the schematic is the MIM within the reset switch's junctions. Keeping the mass trunk
further from the output, or shielding it, would bring the gain back nearer 10.8 mV/g.

With that reference c2v_settle still misses on the extracted core: the first read is 0.90 %, 0.81 %
and 1.23 % short at tt, ss_cold and ff_hot, and the read after a reset 1.17 %, 0.86 % and 1.29 %
(signoff sim, extracted core, 2026-12-21). The schematic core gave 0.01 to 0.05 % on its first read
against its MIM. So about 1 % of gain is lost in the drawn core beyond the capacitance between out
and mass, and where it goes is not traced yet.
