# Channel: S jumps from read to read at ss_cold

In the rest run at ss_cold, S of every axis was steady to 0.1 mV over periods 1 to 3 and then moved
by 1 to 2 mV from read to read once the held plates went onto the gain stages. The loop turned
that into Vctrl kicks of 10 to 25 mV, and in the 1 g x step y moved by up to 1.3 nm within five
periods of the step (S of y jumping by up to 4 mV).

We split S into its sources by charge on the mass between R.t4 and R.t11: the read plates' step,
the held plates' movement and the mass's own settling. Over ten periods the held-plate part was
-0.95 mV with under 0.05 mV of spread, while the read-plate part spread by 0.8 mV and followed the
plate voltage left at R.t3. That voltage is vm as m opens, still recovering from the plates'
0.6 pC kick at R.t1. The cause and the fix are in excitation-vm-balance. After the fix, S of the
rest run at ss_cold stays within -7.14 to -7.34 mV from period 6 on (-7.30 to -7.33 mV at reltol
2e-4), and in the step run S of y
moves smoothly from -6.3 to -7.2 mV and y stays within 0.51 nm after the step.

Two effects remain. The held plates add a steady -0.85 mV from period 4 on. About -0.6 mV of it is the
gmin ramp of the held gain-stage outputs (gain-hold-drift), which moves both plates of an axis the
same way through the CDS window. The rest is the held plates still settling from the mass kick at
R.t1, which the gain stages have not fully recovered by R.t4. At tt with reltol
5e-4 the fixed channel shows two clusters of S 0.35 mV apart. They come from the C2V reset loop,
which is still ringing by about 0.5 mV on the mass when rst opens at R.t2 and which the time-step
control samples at two phases. At reltol 2e-4 the clusters merge and S stays within 0.15 mV
(-3.42 to -3.57 mV). The rest and offset runs should keep reltol 5e-4 or below.
