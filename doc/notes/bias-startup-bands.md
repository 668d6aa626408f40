# Start-up testbench judged against its own final value

The self-biased reference has a second stable state with no current. The startup testbench measured each case against the last value of the same run, so a reference that never started would have passed, since its dead currents sit at their final value from the first time point. With the start-up injector's gate tied to vss (tests/faults/bias_startup_dead.patch) the old testbench indeed reported no error.

The bands now come from a separate copy of the loaded block on a steady supply, solved as an operating point from starting guesses in the conducting state, and the testbench prints nothing when that copy carries less than 0.1 uA. Each case must bring its four currents within 5 % and vm and vmq within 1 % of that copy, and a case still outside at the end of the run counts the whole run. The currents and the Vm errors at the end of every case are rows of their own.

| signoff sim startup, schematic, 2026-12-20 | tt | ss_cold | ff_hot |
|---|---|---|---|
| settling time, worst case (us) | 20.6 | 25.5 | 16.2 |
| output current, lowest and highest (uA) | 0.519 | 0.360 | 0.693 |
| vm - VB/2 (mV) | -0.67 | -2.03 | 0.54 |
| vmq - VB/2 (mV) | -0.16 | -0.21 | -0.14 |
| with the start-up fault: settling time (us) | 1189 | 1189 | 1189 |
| with the start-up fault: lowest current (pA) | 1.7 | 1.3 | 3.4 |
