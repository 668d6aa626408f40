kd_tran: derivative and gain stage over seven periods of the tick table

* supplies and references
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 10
vsupx vsupx 0 pwl(0 0 1u {vdd})
rsupx vsupx vddx 10
vvb vbsrc 0 {vb}
rvb vbsrc vb 1k
* VB decoupling of the top level
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* wire load estimate
cw_vb vb 0 80f

* the stage's current and vm from the channel's bias block, on its own branch of the supply
.include "benches/bias_source.spice"
vsenseb vdd vddb 0
xsrc vddb vb ibsrc vm bias_vm_source
vib ibsrc ibias 0

* C2V output stand-in (S from R.t5 of periods 4 to 6) and sequencer stand-ins,
* written by tools/block_controls.py
.include "benches/controls/kd_tran.spice"

* device under test, trim at mid-code
xder vdd 0 in vm clamp conn merge yp yn derivative
xgain vdd 0 ibias yp yn vb az ref force outp outn vdd 0 0 0 0 gain_stage

* excitation with the transducer's plates at rest on a mass node
xexc vddx 0 vb vm outp outn g m vb1 vb2 gnd1 gnd2 plate1 plate2 excitation
cplate1 plate1 mass 0.495p
cplate2 plate2 mass 0.495p
* wire load estimate
cw_plate1 plate1 0 40f
* wire load estimate
cw_plate2 plate2 0 40f
* pad and bond capacitance on the mass
cpad mass 0 2p
* The C2V's reset switch joins its output stand-in to the mass. Outside rst the mass floats,
* where the channel's C2V holds it at virtual ground.
xreset in mass rst vddx 0 tgate wn=2 wp=4

.save v(outp) v(outn) v(plate1) v(plate2) v(yp) v(yn) v(in) v(vb) i(vsup) i(vsenseb) i(vib)
.control
tran 10n 233.3333u
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2 - v(vb)

* held values at the end of the z read
* The first periods after release carry the autozero step of the forced state and are skipped.
meas tran v3 find diff at=127.7278u
meas tran v4 find diff at=161.0611u
meas tran v5 find diff at=194.3944u
meas tran v6 find diff at=227.7278u
meas tran cm6 find cm at=227.7278u
meas tran isup avg i(vsup) from=166.6667u to=200.0000u
meas tran isenseb avg i(vsenseb) from=166.6667u to=200.0000u
meas tran iib avg i(vib) from=166.6667u to=200.0000u
let kd = (v4 - v3)/2/(-0.0108)
let kd_late = (v6 - v5)/2/0.0158
let vctrl_mv = v3/2*1000
let memory_mv = (v5 - v3)/2*1000
let cm_err_mv = cm6*1000
* the stage alone, with the current that it draws through ibias
let idd_ua = (-isup - isenseb + iib)*1e6
let ibias_ua = iib*1e6

* plate settling after the plates join the stage at D.t3 of period 6
* The plates come from VB, and the stage's loop with the plates on it settles over several ticks.
* The first entry into the band is taken, since each later refresh dips the held outputs briefly.
let band = 0.02*abs(v6)
let err = abs(v(plate1) - v(plate2) - v6)
meas tran tlast when err=band fall=1 from=206.9444u to=227.7278u
let settle_us = (tlast - 447*4.6296296296296297e-07)*1e6
echo "kd = $&kd"
echo "kd_late = $&kd_late"
echo "vctrl_mv = $&vctrl_mv"
echo "memory_mv = $&memory_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end
