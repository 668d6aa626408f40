# C2V settling spoiled by the vmq filter

The first settling testbench ramped the supply and read one reset phase later, with vmq fed through 1 MOhm and 10 pF. The error at the end of the read phase came out at 12 to 25 %, and the output step at 115 to 125 mV instead of 86 mV.

The input pair couples the supply ramp into vmq, and vmq then relaxes with a 10 us time constant. The C2V passes any vmq change to its output with a gain of 1 + Cmass/Cfb, about 11.6, so a 2 mV drift of vmq during the read is a 23 mV error. With vmq fed from a stiff source the same circuit settled to 0.03 %.

The testbench now models vmq as 500 kOhm and 10 pF (5 us, which the 30 us start-up still allows) and holds reset for ten phases after the ramp before reading. The remaining error at every corner is 0.04 % or less. The same gain of 11.6 applies to noise on vmq. The kT/C of a 10 pF filter capacitor is 20 uV at vmq, or about 235 uV rms at the output, which is as large as the whole noise budget of the C2V, so the vmq filter needs a much larger capacitor or a time constant well beyond the CDS interval of 3.24 us.
