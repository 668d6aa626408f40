# Filtered bias for the gain stages

The three gain-stage copies of the reference (xo2, xo3, xo4 on ib_gx, ib_gy, ib_gz) now take their gate from vpf, a filtered copy of vp, while the C2V copy xo1 and the Vm buffer stay on vp. A 10 MOhm res_high_po (W 0.35, L 10000) and a 5 pF MIM capacitor to vdd put the pole near 3 kHz. The capacitor goes to vdd so that vpf rides the supply with the core, as the gates of the pfet copies must.

The held y and z gain stages carried the core's noise as tail-current noise, and their outputs put it as common mode on the held plates, which move it onto the mass during the x read. With the filter the bias block's share at the C2V output after CDS fell from 2.29 to 0.64 mV, and the read-noise estimate from 2236 to 1491 ug/rtHz.

## Start-up

A switch across the resistor would not be enough. The core would still have to pull the 5 pF down from vdd with its own 0.25 uA branch, which is what stretched the start-up at ss_cold to 49.5 us when 10 pF sat on vp (see the note "Read noise with every source of the read path"). So the capacitor is precharged by a copy of branch 2 at four times its current (four each of xp2, xn2 and the reference resistor), which drives vpf through the switch xfw while the resistor is held open by xrs. The copy's devices see the gate, source and drain voltages of xn2 and xp2, so vpf lands on vp, and the resistor then has nothing left to remove apart from mismatch.

The node pre times the sequence. It starts at vdd on a 1 pF capacitor to vdd, after power-up as well as after pd, and falls on 1/38 of a core branch once kill has ended the start-up pulse. While st is high the start-up injector shorts vp to vn and the core sits at about a tenth of its current, so the precharge must not end before kill rises. As pre falls, xfw opens first and holds vpf at the level of the copy. The copy's enable xfe is a low-Vt cascode, so the copy keeps its current until pre is far below that point. Then the inverter on pre closes xrs and vpf follows vp through the resistor, and last the copy stops. xrs closes 59 us (ff_hot), 79 us (tt) and 117 us (ss_cold) after st falls. At the end pre sits at vss, so xfw's gate lies below both of its terminals and it leaks next to nothing into the filter, and neither the timer nor the inverter draws current.

After a 1 us supply ramp the gain-stage copies are within 5 % of their final value 3.8 us (ff_hot), 5.6 us (tt) and 10.6 us (ss_cold) after the ramp, within 1 % 1 to 2 us later, and within 0.33 % from 40 us on. After pd release they take 3.8, 5.7 and 10.9 us. The Vm buffer still sets the start-up time.

These figures and the failures below come from a copy of the startup testbench that saved the internal nodes (signoff sim, schematic, 2026-12-21).

- With the resistor always connected, the core ended in its zero-current state at ss_cold. The resistor fed about 80 nA from vpf, still near vdd, into vp, while the core carried about 25 nA with st high.
- A copy built from one wide device of each kind (pfet W 8, nfet W 64) put vpf 38 mV below vp at ss_cold and gave the gain stages 0.64 uA instead of 0.36 uA. The kit bins its models by width, so the copy now uses four devices of exactly the core's size.
- The pd clamp on vpf at L 0.15 leaked about 1 nA at ff_hot, which left vpf 14 mV high across the resistor and the gain stages 14 % low. It is now L 2.
- With a regular nfet as the cascode xfe, the copy began to lose its current at ss_cold while xfw still conducted, and the floating vpf drifted 2.5 mV up, which put the gain stages 1.2 % low until xrs closed.
- With the resistor drawn over the substrate, vpf lagged vp by 3.3 mV at the end of the 1 ms ramp at ss_cold, because part of its capacitance then went to vss rather than to vdd. The gain-stage copies came back into the 5 % band 14 us after the ramp. The resistor now lies over an n-well on vdd, and vpf ends the ramp 1.2 mV above vp (the copies 1.9 % low).

## Results

Before is the cell at commit 3f8a987, after is this cell. Every figure is from `signoff sim signoff/woodamp.toml BENCH --corner X`, schematic, 2026-12-21, noise at tt and 85 C.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| startup time_us (at most 30) | 20.62 | 20.68 | 25.54 | 25.56 | 16.17 | 16.15 |
| startup ibias_low_ua (at least 0.3) | 0.5187 | 0.5184 | 0.3604 | 0.3599 | 0.6926 | 0.6926 |
| startup ibias_high_ua (at most 0.8) | 0.5187 | 0.5187 | 0.3604 | 0.3604 | 0.6926 | 0.6927 |
| startup vm_err_mv (within 5) | -0.671 | -0.671 | -2.025 | -2.025 | 0.536 | 0.536 |
| startup vmq_err_mv (within 1) | -0.159 | -0.159 | -0.209 | -0.209 | -0.143 | -0.143 |
| startup idd_ua | 3.8006 | 3.8005 | 2.678 | 2.678 | 5.040 | 5.044 |
| vm_ac pm_deg (at least 55) | 70.56 | 70.56 | 73.19 | 73.19 | 69.94 | 69.94 |
| kd_tran kd (3.6 to 4.4) | 3.9991 | 3.9992 | 3.7803 | 3.7810 | 4.1502 | 4.1502 |
| kd_tran ibias_ua | 0.5187 | 0.5184 | 0.3604 | 0.3599 | 0.6926 | 0.6926 |
| gain_ac pm_deg (at least 55) | 86.47 | 86.54 | 89.03 | 89.03 | 86.73 | 86.66 |
| gain_ac pm_cm_deg (at least 55) | 79.93 | 79.93 | 79.38 | 79.39 | 80.08 | 80.08 |

| noise, tt, 85 C | Before | After |
|---|---|---|
| ug_rthz (stretch, at most 300) | 2236 | 1491 |
| C2V output after CDS (uV) | 2892 | 1879 |
| plate term (ug/rtHz) | 419 | 405 |
| vm (uV) | 272 | 262 |

The split below comes from the same noise testbench with the per-device contributions written out, each weighted with CDS and integrated like the total (signoff sim, schematic, tt, 85 C, 2026-12-21).

| Source, rms at the C2V output after CDS (uV) | Before | After |
|---|---|---|
| bias block | 2290 | 636 |
| core (xp2, xn1, xn2, xp1, reference resistor) | 2205 | 117 |
| gain-stage copies xo3 and xo4, their own noise | 525 | 525 |
| VB/2 divider resistors | 305 | 305 |
| filter resistor xrf | | 102 |
| y gain stage holding | 1043 | 1044 |
| z gain stage holding | 1043 | 1044 |
| C2V | 968 | 968 |

The held gain stages are now the largest term, but not through their common-mode loop. Of each stage's 1.04 mV, its own bias diode (xbias) gives 0.87 mV and its tail (xtail) 0.51 mV, the nfet mirror that copies the stage's ibias into its tail. The two load devices give 0.16 mV each, and the CMFB reference devices xrepn, xcasi and xrepp 0.09, 0.07 and 0.05 mV. Note that this testbench closes the CMFB through a DC-only behavioural loop, so the sampled noise of the switched-capacitor CMFB is not in these figures. The next steps are therefore a quieter tail mirror in the gain stage and the C2V's folding sinks (0.58 mV each), and in this block the copies xo3 and xo4, whose channel noise (0.37 mV each) is not filtered.

## Open points

The copy and the core differ by their mismatch, which puts vpf a few millivolts off vp after the precharge, and the resistor removes that only with its time constant of 50 to 60 us. A few millivolts are several percent of the current at this current density, so under mismatch the gain-stage currents can stay outside the 5 % band for some tens of microseconds. It has not been simulated, because the startup testbench runs without mismatch (its band reference is a separate instance), so no row judges it yet. A short phase with vpf tied straight to vp after the copy stops would remove it.

Of the channel testbenches only wake ran, at ss_cold (signoff sim, schematic, 2026-12-21). The first Vctrl of x, y and z after pd release was 2.156, 2.481 and 2.340 mV on the cell at 3f8a987 and is 2.151, 2.491 and 2.241 mV now. The step, range, overload and hold runs were not repeated. The added parts take about 3500 um2 of resistor body and 3000 um2 of MIM capacitor.
