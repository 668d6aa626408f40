# Gain stage: ref switch charge on the CMFB control node

After each refresh the output common mode walked about 18 mV away from VB within a few ticks. The two nfets that connect the refresh capacitors to cmc released about 0.6 fC (mostly gate overlap with a 2 V swing at ff_hot) at the falling edge of ref. The CM loop drives cmc back to the balanced load gate, so that charge ends up on the 40 fF of sense capacitance and shows as an output common-mode shift.

A minimum nfet with source and drain on cmc, driven by refb, now cancels the overlap and half the channel charge. The lvt top-plate switches were also replaced with minimum regular pfets, which carry a fifth of the channel charge and still settle within the four ticks of ref at ss_cold.
