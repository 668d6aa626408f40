gain_overload: derivative and gain stage under full-swing derivative steps of both signs

* supplies and references
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 10
vsupx vsupx 0 pwl(0 0 1u {vdd})
rsupx vsupx vddx 10
vvb vbsrc 0 {vb}
rvb vbsrc vb 1k
vvm vmsrc 0 {vb/2}
rvm vmsrc vm 1k
* the stage's current from the channel's bias block, on its own branch of the supply
.include "benches/bias_source.spice"
vsenseb vdd vddb 0
xsrc vddb vb ibsrc bias_source
vib ibsrc ibias 0

* C2V output stand-in and sequencer stand-ins
* S is 0 for four periods, then +0.5, -0.5, +0.5, -0.5 V (steps of S[n] - S[n-1] up to 1 V),
* then 0 for five periods and 15 mV in the last. Each level is applied from R.t5 to D.t0 of its period.
* Both are written by tools/block_controls.py.
.include "benches/controls/gain_overload.spice"

* device under test, trim at mid-code
xder vdd 0 in vm clamp conn merge yp yn derivative
xgain vdd 0 ibias yp yn vb az ref force outp outn vdd 0 0 0 0 gain_stage

* plates, back on VB until D.t2 and on the outputs from D.t3
xgp outp plate1 plateg vddx 0 tgate wn=1 wp=2
xgn outn plate2 plateg vddx 0 tgate wn=1 wp=2
xvp plate1 vb platevb vddx 0 tgate wn=1 wp=2
xvn plate2 vb platevb vddx 0 tgate wn=1 wp=2
cplate1 plate1 0 0.8p
cplate2 plate2 0 0.8p

* The checks read differences of a few mV on outputs near 1.2 V, so reltol is tightened.
.options reltol=1e-4
.save v(outp) v(outn) v(vb)
.control
tran 10n 466.7u
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2 - v(vb)
let high = cm + abs(diff)/2
let low = cm - abs(diff)/2
let cmabs = abs(cm)
let vctrlabs = abs(diff)/2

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
meas tran v10 find diff at=361.0611u
meas tran v11 find diff at=394.3944u
meas tran v12 find diff at=427.7278u
meas tran v13 find diff at=461.0611u
meas tran v13a find diff at=445.5000u

* The memory is m[n] = b S[n] + (1 - b) m[n-1] and the output kd (S[n] - m[n-1]), whatever the
* output did, so a fraction 1 - b of each difference carries into the next period. The carry is
* taken from periods 10 and 11 and kd from the 15 mV step of period 13. Period 10 is the first
* whose output (about 50 mV) lies well inside the output limit's knee. The recursion then gives
* the output of period 10 from the overdriven sequence alone.
let carry = (v11 - v3)/(v10 - v3)
let b = 1 - carry
let kd_after = ((v13 - v3) - carry*(v12 - v3))/2/0.015
let m = 0
let level = 0.5
foreach k 4 5 6 7
  let m = b*level + carry*m
  let level = -level
end
let expected = -kd_after*carry*carry*m*2
let out_high_mv = out_high*1000
let out_low_mv = out_low*1000
let vctrl_peak_mv = vctrl_peak*1000
let cm_peak_mv = cm_peak*1000
let recovery_mv = ((v10 - v3) - expected)/2*1000
let carry_pct = carry*100
let drift_mv = (v13 - v13a)/2*1000
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
echo "vctrl_peak_mv = $&vctrl_peak_mv"
echo "cm_peak_mv = $&cm_peak_mv"
echo "recovery_mv = $&recovery_mv"
echo "kd_after = $&kd_after"
echo "carry_pct = $&carry_pct"
echo "drift_mv = $&drift_mv"
.endc
.end
