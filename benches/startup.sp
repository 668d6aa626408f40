Bias start-up after fast and slow supply ramps and after pd release

* one bias block with its consumers
.subckt loaded_bias vsupply vbsource pd vm vmq
rsupply vsupply vdd 10
rvb vbsource vb 1k
xbias vdd 0 vb pd vm vmq ob1 ob2 ob3 ob4 bias

vsense1 ob1 ib1 0
vsense2 ob2 ib2 0
vsense3 ob3 ib3 0
vsense4 ob4 ib4 0
xdiode1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* plates of one axis and the three derivative clamps
cplates vm 0 2p
cclamps vm 0 3p
* C2V input gate
cgate vmq 0 50f
.ends loaded_bias

* Gear integration, because trapezoidal ringing in the sense-source currents outlives the run
.option method=gear

* fast ramp, 1 us ending at 11 us
vsfast sfast 0 pwl(0 0 10u 0 11u {vdd})
vbfast bfast 0 pwl(0 0 10u 0 11u {vb})
vpdfast pdfast 0 0
xfast sfast bfast pdfast vmfast vmqfast loaded_bias

* slow ramp, 1 ms ending at 1010 us
vsslow sslow 0 pwl(0 0 10u 0 1010u {vdd})
vbslow bslow 0 pwl(0 0 10u 0 1010u {vb})
vpdslow pdslow 0 0
xslow sslow bslow pdslow vmslow vmqslow loaded_bias

* pd released at 100 us
vspd spd 0 {vdd}
vbpd bpd 0 {vb}
vpdpd pdpd 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
xpd spd bpd pdpd vmpd vmqpd loaded_bias

.control
save time vmfast vmqfast vmslow vmqslow vmpd vmqpd xfast.vb
+ v.xfast.vsense1#branch v.xfast.vsense2#branch v.xfast.vsense3#branch v.xfast.vsense4#branch
+ v.xslow.vsense1#branch v.xslow.vsense2#branch v.xslow.vsense3#branch v.xslow.vsense4#branch
+ v.xpd.vsense1#branch v.xpd.vsense2#branch v.xpd.vsense3#branch v.xpd.vsense4#branch
+ vsfast#branch
tran 0.1u 1200u 0 0.1u

* settling time of each case
* The latest sample outside its band, counted from the end of the ramp or the pd release.
let last = length(time) - 1
foreach case fast slow pd
  let worst = 0
  foreach out 1 2 3 4
    let current = v.x{$case}.vsense{$out}#branch
    let error = abs(current / current[$&last] - 1)
    let late = vecmax(time * (error gt 0.05))
    let worst = max(worst, late)
  end
  foreach node vm{$case} vmq{$case}
    let error = abs(v($node) / v($node)[$&last] - 1)
    let late = vecmax(time * (error gt 0.01))
    let worst = max(worst, late)
  end
  let settle_{$case} = worst
end

let time_ramp_fast_us = max(settle_fast - 11u, 0) * 1e6
let time_ramp_slow_us = max(settle_slow - 1010u, 0) * 1e6
let time_pd_us = max(settle_pd - 100u, 0) * 1e6
let time_us = max(max(time_ramp_fast_us, time_ramp_slow_us), time_pd_us)

* settled values of the fast-ramp case
let ibias_ua = v.xfast.vsense1#branch[$&last] * 1e6
let vm_v = v(vmfast)[$&last]
let vmq_v = v(vmqfast)[$&last]
let vm_err_mv = 1000 * (vm_v - v(xfast.vb)[$&last] / 2)
let vmq_err_mv = 1000 * (vmq_v - v(xfast.vb)[$&last] / 2)
meas tran idd_avg avg vsfast#branch from=1150u to=1200u
let idd_ua = -idd_avg * 1e6

echo "time_us = $&time_us"
echo "time_ramp_fast_us = $&time_ramp_fast_us"
echo "time_ramp_slow_us = $&time_ramp_slow_us"
echo "time_pd_us = $&time_pd_us"
echo "ibias_ua = $&ibias_ua"
echo "vm_v = $&vm_v"
echo "vmq_v = $&vmq_v"
echo "vm_err_mv = $&vm_err_mv"
echo "vmq_err_mv = $&vmq_err_mv"
echo "idd_ua = $&idd_ua"
.endc
