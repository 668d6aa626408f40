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
ibias vdd ibias 0.5u
cibias ibias 0 1p

* C2V output stand-in
* S is 0 for four periods, then +0.5, -0.5, +0.5, -0.5 V (steps of S[n] - S[n-1] up to 1 V),
* then 0 for five periods and 15 mV in the last. Each level is applied from R.t5 to D.t0 of its period.
rc2v c2v in 1k
vc2v c2v 0 pwl(0 {vb/2} 135.6481u {vb/2} 135.6531u {vb/2+0.5000} 138.8889u {vb/2+0.5000}  138.8939u {vb/2} 168.9815u {vb/2} 168.9865u {vb/2-0.5000} 172.2222u {vb/2-0.5000} 172.2272u {vb/2} 202.3148u {vb/2} 202.3198u {vb/2+0.5000} 205.5556u {vb/2+0.5000} 205.5606u {vb/2} 235.6481u {vb/2} 235.6531u {vb/2-0.5000} 238.8889u {vb/2-0.5000} 238.8939u {vb/2} 435.6481u {vb/2} 435.6531u {vb/2+0.0150} 438.8889u {vb/2+0.0150} 438.8939u {vb/2})

* sequencer stand-ins, 5 ns edges
vforce force 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0)
vaz az 0 pwl(0.0000u 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 33.7963u 0 33.8013u {vdd} 34.7223u {vdd} 34.7273u 0 67.1296u 0 67.1346u {vdd} 68.0556u {vdd} 68.0606u 0 100.4630u 0 100.4680u {vdd} 101.3889u {vdd} 101.3939u 0 133.7963u 0 133.8013u {vdd} 134.7223u {vdd} 134.7273u 0 167.1296u 0 167.1346u {vdd} 168.0556u {vdd} 168.0606u 0 200.4630u 0 200.4680u {vdd} 201.3889u {vdd} 201.3939u 0 233.7963u 0 233.8013u {vdd} 234.7223u {vdd} 234.7273u 0 267.1296u 0 267.1346u {vdd} 268.0556u {vdd} 268.0606u 0 300.4630u 0 300.4680u {vdd} 301.3889u {vdd} 301.3939u 0 333.7963u 0 333.8013u {vdd} 334.7223u {vdd} 334.7273u 0 367.1296u 0 367.1346u {vdd} 368.0556u {vdd} 368.0606u 0 400.4629u 0 400.4679u {vdd} 401.3889u {vdd} 401.3939u 0 433.7962u 0 433.8012u {vdd} 434.7222u {vdd} 434.7272u 0)
vclamp clamp 0 pwl(0.0000u 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 34.2593u 0 34.2643u {vdd} 35.1852u {vdd} 35.1902u 0 67.5926u 0 67.5976u {vdd} 68.5185u {vdd} 68.5235u 0 100.9259u 0 100.9309u {vdd} 101.8519u {vdd} 101.8569u 0 134.2593u 0 134.2643u {vdd} 135.1852u {vdd} 135.1902u 0 167.5926u 0 167.5976u {vdd} 168.5185u {vdd} 168.5235u 0 200.9259u 0 200.9309u {vdd} 201.8519u {vdd} 201.8569u 0 234.2593u 0 234.2643u {vdd} 235.1852u {vdd} 235.1902u 0 267.5926u 0 267.5976u {vdd} 268.5185u {vdd} 268.5235u 0 300.9259u 0 300.9309u {vdd} 301.8519u {vdd} 301.8569u 0 334.2593u 0 334.2643u {vdd} 335.1852u {vdd} 335.1902u 0 367.5926u 0 367.5976u {vdd} 368.5185u {vdd} 368.5235u 0 400.9259u 0 400.9309u {vdd} 401.8518u {vdd} 401.8568u 0 434.2592u 0 434.2642u {vdd} 435.1851u {vdd} 435.1901u 0)
vconn conn 0 pwl(0.0000u 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 34.7222u 0 34.7272u {vdd} 38.4259u {vdd} 38.4309u 0 68.0556u 0 68.0606u {vdd} 71.7593u {vdd} 71.7643u 0 101.3889u 0 101.3939u {vdd} 105.0926u {vdd} 105.0976u 0 134.7222u 0 134.7272u {vdd} 138.4259u {vdd} 138.4309u 0 168.0556u 0 168.0606u {vdd} 171.7593u {vdd} 171.7643u 0 201.3889u 0 201.3939u {vdd} 205.0926u {vdd} 205.0976u 0 234.7222u 0 234.7272u {vdd} 238.4259u {vdd} 238.4309u 0 268.0556u 0 268.0606u {vdd} 271.7593u {vdd} 271.7643u 0 301.3889u 0 301.3939u {vdd} 305.0926u {vdd} 305.0976u 0 334.7222u 0 334.7272u {vdd} 338.4259u {vdd} 338.4309u 0 368.0556u 0 368.0606u {vdd} 371.7593u {vdd} 371.7643u 0 401.3889u 0 401.3939u {vdd} 405.0926u {vdd} 405.0976u 0 434.7222u 0 434.7272u {vdd} 438.4259u {vdd} 438.4309u 0)
vmerge merge 0 pwl(0.0000u 0 0.0100u 0 0.0150u {vdd} 34.2593u {vdd} 34.2643u 0 38.8889u 0 38.8939u {vdd} 67.5926u {vdd} 67.5976u 0 72.2223u 0 72.2273u {vdd} 100.9259u {vdd} 100.9309u 0 105.5556u 0 105.5606u {vdd} 134.2593u {vdd} 134.2643u 0 138.8889u 0 138.8939u {vdd} 167.5926u {vdd} 167.5976u 0 172.2223u 0 172.2273u {vdd} 200.9259u {vdd} 200.9309u 0 205.5556u 0 205.5606u {vdd} 234.2593u {vdd} 234.2643u 0 238.8889u 0 238.8939u {vdd} 267.5926u {vdd} 267.5976u 0 272.2223u 0 272.2273u {vdd} 300.9259u {vdd} 300.9309u 0 305.5556u 0 305.5606u {vdd} 334.2593u {vdd} 334.2643u 0 338.8889u 0 338.8939u {vdd} 367.5926u {vdd} 367.5976u 0 372.2223u 0 372.2273u {vdd} 400.9259u {vdd} 400.9309u 0 405.5556u 0 405.5606u {vdd} 434.2592u {vdd} 434.2642u 0 438.8889u 0 438.8939u {vdd})
vref ref 0 pwl(0.0000u 0 38.8889u 0 38.8939u {vdd} 39.8148u {vdd} 39.8198u 0 50.0000u 0 50.0050u {vdd} 50.9259u {vdd} 50.9309u 0 61.1111u 0 61.1161u {vdd} 62.0370u {vdd} 62.0420u 0 72.2222u 0 72.2272u {vdd} 73.1481u {vdd} 73.1531u 0 83.3333u 0 83.3383u {vdd} 84.2593u {vdd} 84.2643u 0 94.4444u 0 94.4494u {vdd} 95.3704u {vdd} 95.3754u 0 105.5556u 0 105.5606u {vdd} 106.4815u {vdd} 106.4865u 0 116.6667u 0 116.6717u {vdd} 117.5926u {vdd} 117.5976u 0 127.7778u 0 127.7828u {vdd} 128.7037u {vdd} 128.7087u 0 138.8889u 0 138.8939u {vdd} 139.8148u {vdd} 139.8198u 0 150.0000u 0 150.0050u {vdd} 150.9259u {vdd} 150.9309u 0 161.1111u 0 161.1161u {vdd} 162.0370u {vdd} 162.0420u 0 172.2222u 0 172.2272u {vdd} 173.1481u {vdd} 173.1531u 0 183.3333u 0 183.3383u {vdd} 184.2593u {vdd} 184.2643u 0 194.4444u 0 194.4494u {vdd} 195.3704u {vdd} 195.3754u 0 205.5556u 0 205.5606u {vdd} 206.4815u {vdd} 206.4865u 0 216.6667u 0 216.6717u {vdd} 217.5926u {vdd} 217.5976u 0 227.7778u 0 227.7828u {vdd} 228.7037u {vdd} 228.7087u 0 238.8889u 0 238.8939u {vdd} 239.8148u {vdd} 239.8198u 0 250.0000u 0 250.0050u {vdd} 250.9259u {vdd} 250.9309u 0 261.1111u 0 261.1161u {vdd} 262.0370u {vdd} 262.0420u 0 272.2222u 0 272.2272u {vdd} 273.1481u {vdd} 273.1531u 0 283.3333u 0 283.3383u {vdd} 284.2593u {vdd} 284.2643u 0 294.4444u 0 294.4494u {vdd} 295.3704u {vdd} 295.3754u 0 305.5556u 0 305.5606u {vdd} 306.4815u {vdd} 306.4865u 0 316.6667u 0 316.6717u {vdd} 317.5926u {vdd} 317.5976u 0 327.7778u 0 327.7828u {vdd} 328.7037u {vdd} 328.7087u 0 338.8889u 0 338.8939u {vdd} 339.8148u {vdd} 339.8198u 0 350.0000u 0 350.0050u {vdd} 350.9259u {vdd} 350.9309u 0 361.1111u 0 361.1161u {vdd} 362.0370u {vdd} 362.0420u 0 372.2222u 0 372.2272u {vdd} 373.1481u {vdd} 373.1531u 0 383.3333u 0 383.3383u {vdd} 384.2593u {vdd} 384.2643u 0 394.4444u 0 394.4494u {vdd} 395.3704u {vdd} 395.3754u 0 405.5555u 0 405.5605u {vdd} 406.4814u {vdd} 406.4864u 0 416.6666u 0 416.6716u {vdd} 417.5926u {vdd} 417.5976u 0 427.7777u 0 427.7827u {vdd} 428.7037u {vdd} 428.7087u 0 438.8888u 0 438.8938u {vdd} 439.8147u {vdd} 439.8197u 0 449.9999u 0 450.0049u {vdd} 450.9259u {vdd} 450.9309u 0 461.1110u 0 461.1160u {vdd} 462.0370u {vdd} 462.0420u 0)
vplatevb platevb 0 pwl(0.0000u 0 0.0100u 0 0.0150u {vdd} 6.4815u {vdd} 6.4865u 0 33.7963u 0 33.8013u {vdd} 39.8148u {vdd} 39.8198u 0 67.1296u 0 67.1346u {vdd} 73.1481u {vdd} 73.1531u 0 100.4630u 0 100.4680u {vdd} 106.4815u {vdd} 106.4865u 0 133.7963u 0 133.8013u {vdd} 139.8148u {vdd} 139.8198u 0 167.1296u 0 167.1346u {vdd} 173.1481u {vdd} 173.1531u 0 200.4630u 0 200.4680u {vdd} 206.4815u {vdd} 206.4865u 0 233.7963u 0 233.8013u {vdd} 239.8148u {vdd} 239.8198u 0 267.1296u 0 267.1346u {vdd} 273.1481u {vdd} 273.1531u 0 300.4630u 0 300.4680u {vdd} 306.4815u {vdd} 306.4865u 0 333.7963u 0 333.8013u {vdd} 339.8148u {vdd} 339.8198u 0 367.1296u 0 367.1346u {vdd} 373.1481u {vdd} 373.1531u 0 400.4629u 0 400.4679u {vdd} 406.4814u {vdd} 406.4864u 0 433.7962u 0 433.8012u {vdd} 439.8147u {vdd} 439.8197u 0)
vplateg plateg 0 pwl(0.0000u 0 6.9444u 0 6.9494u {vdd} 33.3333u {vdd} 33.3383u 0 40.2778u 0 40.2828u {vdd} 66.6667u {vdd} 66.6717u 0 73.6111u 0 73.6161u {vdd} 100.0000u {vdd} 100.0050u 0 106.9444u 0 106.9494u {vdd} 133.3333u {vdd} 133.3383u 0 140.2778u 0 140.2828u {vdd} 166.6667u {vdd} 166.6717u 0 173.6111u 0 173.6161u {vdd} 200.0000u {vdd} 200.0050u 0 206.9444u 0 206.9494u {vdd} 233.3333u {vdd} 233.3383u 0 240.2778u 0 240.2828u {vdd} 266.6667u {vdd} 266.6717u 0 273.6111u 0 273.6161u {vdd} 300.0000u {vdd} 300.0050u 0 306.9444u 0 306.9494u {vdd} 333.3333u {vdd} 333.3383u 0 340.2778u 0 340.2828u {vdd} 366.6667u {vdd} 366.6717u 0 373.6111u 0 373.6161u {vdd} 400.0000u {vdd} 400.0050u 0 400.0050u 0 406.9444u 0 406.9494u {vdd} 433.3333u {vdd} 433.3383u 0 433.3383u 0 440.2777u 0 440.2827u {vdd})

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
