# Derivative: autozero steps couple into the floating Y node

Y floats from R.t11 until R.t3 and is tied to the summing node through the 1 pF input capacitor, while its own capacitance to ground is only some 20 fF. Any step of the summing node while az is closed therefore moves Y by almost the same amount. In steady state the step is only the held output divided by the OTA gain, but in the first period after force the summing nodes jump from VB to the autozero point, which differs by the OTA offset. That period then shows C1/Cf times the offset (a sigma of about 39 mV of Vctrl over 10 mismatch seeds at tt), and 8 % of it carries into the next period.

The channel keeps the plates on VB for four periods after release, so this error is not applied. kd_tran reads the offset in the third period after release for the same reason, where the 10-seed sigma is now 1.4 mV.
