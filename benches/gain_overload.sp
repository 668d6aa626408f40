gain_overload: derivative and gain stage under full-swing derivative steps of both signs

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

* C2V output stand-in and sequencer stand-ins
* S is 0 for four periods, then +0.5, -0.5, +0.5, -0.5 V (steps of S[n] - S[n-1] up to 1 V),
* then 0 for five periods and 15 mV in the last. Each level is applied from R.t5 to D.t0 of its period.
* Both are written by tools/block_controls.py. azhold = 1 holds az closed from R.t1 of period 4
* to R.t3 of period 8 for the reference run.
.param azhold=0
.include "benches/controls/gain_overload.spice"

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

* The checks read differences of a few mV on outputs near 1.2 V, so reltol is tightened.
.options reltol=1e-4
.save v(outp) v(outn) v(vb) v(yp) v(yn) v(xder.hsig) v(xder.hdum)
.control
tran 10n 466.7u
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2 - v(vb)
let high = cm + abs(diff)/2
let low = cm - abs(diff)/2
let cmabs = abs(cm)
let vctrlabs = abs(diff)/2
let memory = v(yp) - v(yn)
let sample = v(xder.hsig) - v(xder.hdum)

* worst over the reads of the other two axes (ticks 24 to 36 and 48 to 60) in the overdriven
* periods 4 to 8, where the held plates set the force and any plate step reaches the mass.
* Reset phases are left out because the C2V reset holds the mass there.
let period = 33.333333e-6
let tick = period/72
let out_high = 0
let out_low = 0
let vctrl_peak = 0
let cm_peak = 0
foreach k 4 5 6 7 8
  foreach first 24 48
    let t1 = $k*period + $first*tick
    let t2 = t1 + 12*tick
    meas tran hmax max high from=$&t1 to=$&t2
    meas tran lmin min low from=$&t1 to=$&t2
    meas tran vmax max vctrlabs from=$&t1 to=$&t2
    meas tran cmax max cmabs from=$&t1 to=$&t2
    if hmax > out_high
      let out_high = hmax
    end
    if -lmin > out_low
      let out_low = -lmin
    end
    if vmax > vctrl_peak
      let vctrl_peak = vmax
    end
    if cmax > cm_peak
      let cm_peak = cmax
    end
  end
end

* held values at the end of the z read, before and after the overload
meas tran v3 find diff at=127.7278u
meas tran v12 find diff at=427.7278u
meas tran v13 find diff at=461.0611u
meas tran v13a find diff at=445.5000u

* memory at the end of the autozero (R.t2) and the sample on the hold before the merge (D.t0)
meas tran m2 find memory at=100.9209u
meas tran m7 find memory at=267.5876u
meas tran m12 find memory at=434.2543u
meas tran hs3 find sample at=105.5506u
meas tran hs7 find sample at=238.8839u
meas tran hs13 find sample at=438.8839u
let gain = ((v13 - v3)/2)/((hs13 - m12) - (hs3 - m2))
let out_high_mv = out_high*1000
let out_low_mv = out_low*1000
let vctrl_peak_mv = vctrl_peak*1000
let cm_peak_mv = cm_peak*1000
let memory_mv = m7*1000
let drift_mv = (v13 - v13a)/2*1000
let kd_step = (v13 - v3)/2/0.015
let kd_carried = (v12 - v3)/2/0.015
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "vctrl_peak_mv = $&vctrl_peak_mv"
echo "cm_peak_mv = $&cm_peak_mv"
echo "memory_mv = $&memory_mv"
echo "memory_gain = $&gain"
echo "drift_mv = $&drift_mv"

* carried into the reference run as strings, since its plot does not see these vectors
set normal_memory = $&m7
set normal_sample = $&hs7
set memory_gain = $&gain
set step_kd = $&kd_step
set carried_kd = $&kd_carried

* Reference run. With az held through the overdrive the summing node stays at virtual ground
* while the memory is merged and held, so the same capacitors form the memory of the linear
* recursion. The two runs differ only by what the clipped stage does to the memory: charge that
* the merged node gains or loses, and the plates' clipped levels moving vm and so the sample.
alterparam azhold=1
reset
tran 10n 268u
let memory = v(yp) - v(yn)
let sample = v(xder.hsig) - v(xder.hdum)
meas tran r6 find memory at=234.2543u
meas tran r7 find memory at=267.5876u
meas tran r_hs7 find sample at=238.8839u

* Vctrl of period 8 is kd (S[8] - m[7]) in units of S, so an error e of the merged memory moves
* it by -K e, with K from the 15 mV step of period 13 against the rest of period 3. The
* reference run's own recursion gives b.
let recovery_mv = -($memory_gain)*(($normal_memory) - r7)*1000
let b = (r7 - r6)/(r_hs7 - r6)
let carry_pct = (1 - b)*100
let kd_after = ($step_kd) - (1 - b)*($carried_kd)
let memory_ref_mv = r7*1000
let sample_shift_mv = (r_hs7 - ($normal_sample))*1000
echo "recovery_mv = $&recovery_mv"
echo "memory_ref_mv = $&memory_ref_mv"
echo "sample_shift_mv = $&sample_shift_mv"
echo "kd_after = $&kd_after"
echo "carry_pct = $&carry_pct"
.endc
.end
