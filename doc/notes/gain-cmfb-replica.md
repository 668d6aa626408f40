# Gain stage: CMFB reference off by the replica's width

With the CMFB reference from a pfet of W 1.25 um against loads of W 4 um, the forced operating point had the loads carrying 0.43 uA where the input devices needed 0.85 uA, and the force switches supplied the difference. After release the output common mode sat 40 to 160 mV from VB. Narrow sky130 pfets carry far more current per W/L than wide ones, so the width ratio did not set the current ratio. The nfet mirror at W 0.5 um showed the same effect.

The replica now has the loads' width and a longer channel (W 4, L 5.1), and the replica nfet is a unit width at double length. L was trimmed at tt so that cmref equals the balanced load gate. The remaining common-mode error is 4 to 19 mV over the corners, mostly this replica's spread at ff_hot.
