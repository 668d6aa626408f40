# Start-up pull-up current

The first start-up circuit used an always-on pfet pulling the start node up against an nfet mirror of the core, which is the usual arrangement. A pfet of W 0.42 um and L 20 um still passes 0.54 uA at tt with its gate at vss, which is a tenth of the whole bias budget, and the kit model stops with a BSIM4 parameter error (Pclm not positive) for that size at ss and -40 C. Longer devices are outside the model's length range.

We replaced it with a start-up that arms itself. The node kill sits on a 100 fF MIM capacitor and starts at vss after power-up, or is pulled there by pd. While kill is low, the series pfets xsa and xsb hold st high and xsi drives current from vp into vn. Once the core runs, the mirror xsk charges kill to vdd, xsb turns off and xsd holds st low. The start-up then draws no current. Note that it re-arms only at power-up and at pd, so a supply dip that stops the core without reaching vss needs a pd pulse to recover.
