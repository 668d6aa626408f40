# C2V mirror ratios across model bins

The first sizing mirrored the 0.5 uA ibias diode (nfet W=1 L=2) straight into W=10 folding sinks, and a W=2 pfet diode into a W=32 tail. At tt the tail gave 4.5 uA instead of 8 uA and the sinks 6 uA instead of 5 uA. At ss_cold the sinks rose to 7 uA while the tail fell to 3.9 uA, so about 5 uA folded through a top mirror sized for 1 uA. Its gate dropped to 0.12 V and the mass-side nfet cascode went into triode.

The cause is that SKY130 bins its models by width (0.42, 0.55, 1, 3, 5 and 7 um and up) and scales the corner threshold shift with 1/W. A narrow diode and a wide copy therefore do not keep their ratio, and the error moves with the corner.

The pfet diode is now W=7 L=1, in the same bin as the W=112 tail. The nfet diode width is fixed by the bias convention, so the sinks and the output sink were sized by simulation at tt, ss_cold and ff_hot. The folded current now runs from 0.8 uA (ff_hot) to 3 uA (ss_cold), and every cascode keeps 0.1 V or more above its saturation voltage. The supply current still follows the corner (13.2 uA at ff_hot, 15.2 uA at tt, 18.0 uA at ss_cold with a fixed 0.5 uA ibias).
