# C2V gain at ff_hot with long sink units

The first cut of the unit-device core used nfet units of W 0.5, L 16. Each sink then had 44 uS at tt instead of 90 uS, but the units' saturation voltage rose to 0.26 V at tt and 0.33 V at ff_hot, and the cascode_n diode had to hold the folding nodes at 0.42 V at ff_hot to keep the sinks saturated. The lvt input pair has only about 0.11 V of Vsg at ff_hot, so its tail sits at 0.70 V and the pair was left with 0.28 V from source to drain. c2v_ac then gave 71.8 dB at ff_hot (83.0 at tt, 87.7 at ss_cold), against 85.1 before (signoff sim c2v_ac, schematic, 2026-12-21).

The loss is in the testbench's 1 Hz figure only. At 1 kHz both cores give 82 dB, and an open-loop DC sweep of the differential input at a fixed common mode gave 92 dB for both, so the loop testbench's closed-loop extraction is what is sensitive to the pair's operating point. Lowering the folding nodes by 0.2 V with a shorter cascode_n diode brought the figure back to 82 dB at ff_hot.

The units are now L 8. Their saturation voltage is 0.19 V at tt and 0.23 V at ff_hot, the folding nodes sit at 0.30 V at ff_hot, and the gain there is 80.2 dB. A sink has 60 uS at tt, against 44 uS at L 16 and 90 uS in the earlier core.
