# Channel: time points a period

The first 5-period channel run took about 1400 time points a period, so the 100-period run would
have taken close to the 15 minute limit and missed the 1000-point target.

Cause: each switching instant costs 20 to 45 points while the analog blocks settle, and there
were 39 such instants a period. Loosening trtol changed nothing, KLU was slower, and gear
integration took more points.

Fix: the CMFB refresh moved from ticks 5 to 9 of each reset phase to ticks 0 to 2, where other
switches already move (six instants fewer), the largest step went from 0.2 us to 1 us, and the
channel runs at reltol = 2e-3. That gave 974 points a period on the 100-period run at tt. The
rest and wake runs keep reltol = 5e-4, because 2e-3 moved the few-mV Vctrl offset by about 1.5 mV.
