# Gain stage: held Vctrl ramps through the hold in simulation

In the channel at tt the held Vctrl of x ramps by about -0.06 mV/us (about -1.5 mV over a sample period), while the difference of the summing nodes moves by under 10 uV. The summing islands are losing charge. ngspice puts gmin (1e-12 S) across every junction, so each MOSFET terminal on a summing node leaks about 1.2 pA to the substrate at 1.2 V, whatever the device size. With the earlier trim, sum1 carried five trim drains and sum2 only two, and the autozero pfets add about 0.6 pA each from the well, so sum1 lost about 5 pA and sum2 about 2 pA. The sign-bit trim leaves four drains on sum1 and two on sum2, which cuts the difference by a third. Cf turns the difference into the ramp, and the output common mode drifts with the CMFB node, which leaks the same way.

Real junction leakage at these sizes is in the fA range, so this is a simulator artefact. It still moves the offset figure with the time at which the bench reads it. Balancing the two nodes fully needs two more device terminals on sum2, and the stage has one device left in its 55-device budget, so it is not fixed. A smaller gmin in the channel deck would remove it.
