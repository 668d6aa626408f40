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

* reference: the same block on a steady supply, solved as an operating point from the
* conducting state, so the bands below do not come from the runs they judge
vsref sref 0 {vdd}
vbref bref 0 {vb}
vpdref pdref 0 0
xref sref bref pdref vmref vmqref loaded_bias
.nodeset v(xref.xbias.vn)=0.6 v(xref.xbias.vp)={vdd-1.2} v(xref.xbias.kill)={vdd}
.nodeset v(vmref)={vb/2} v(vmqref)={vb/2} v(xref.xbias.x)=0.65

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
* reference values
op
let reference_1 = v.xref.vsense1#branch
let reference_2 = v.xref.vsense2#branch
let reference_3 = v.xref.vsense3#branch
let reference_4 = v.xref.vsense4#branch
let reference_vm = v(vmref)
let reference_vmq = v(vmqref)
let reference_ua = reference_1 * 1e6
let reference_vm_err_mv = 1000 * (v(vmref) - v(xref.vb) / 2)
* A dead reference would make every band meaningless, so then no figure is printed.
if reference_ua < 0.1
  echo "reference operating point is not conducting: $&reference_ua uA"
  quit 1
end

save time vmfast vmqfast vmslow vmqslow vmpd vmqpd xfast.vb xslow.vb xpd.vb
+ v.xfast.vsense1#branch v.xfast.vsense2#branch v.xfast.vsense3#branch v.xfast.vsense4#branch
+ v.xslow.vsense1#branch v.xslow.vsense2#branch v.xslow.vsense3#branch v.xslow.vsense4#branch
+ v.xpd.vsense1#branch v.xpd.vsense2#branch v.xpd.vsense3#branch v.xpd.vsense4#branch
+ vsfast#branch
tran 0.1u 1200u 0 0.1u

* settling time of each case
* The latest sample outside its band around the reference, counted from the end of the ramp
* or the pd release. A case that never enters its band gives the length of the run.
let last = length(time) - 1
foreach case fast slow pd
  let worst = 0
  foreach out 1 2 3 4
    let current = v.x{$case}.vsense{$out}#branch
    let error = abs(current / op1.reference_{$out} - 1)
    let late = vecmax(time * (error gt 0.05))
    let worst = max(worst, late)
  end
  let error = abs(v(vm{$case}) / op1.reference_vm - 1)
  let worst = max(worst, vecmax(time * (error gt 0.01)))
  let error = abs(v(vmq{$case}) / op1.reference_vmq - 1)
  let worst = max(worst, vecmax(time * (error gt 0.01)))
  let settle_{$case} = worst
end

let time_ramp_fast_us = max(settle_fast - 11u, 0) * 1e6
let time_ramp_slow_us = max(settle_slow - 1010u, 0) * 1e6
let time_pd_us = max(settle_pd - 100u, 0) * 1e6
let time_us = max(max(time_ramp_fast_us, time_ramp_slow_us), time_pd_us)

* currents and Vm error at the end of each case, worst of the three
let ibias_low_ua = 1e9
let ibias_high_ua = 0
let vm_err_mv = 0
let vmq_err_mv = 0
foreach case fast slow pd
  foreach out 1 2 3 4
    let current = v.x{$case}.vsense{$out}#branch[$&last] * 1e6
    let ibias_low_ua = min(ibias_low_ua, current)
    let ibias_high_ua = max(ibias_high_ua, current)
  end
  let error = 1000 * (v(vm{$case})[$&last] - v(x{$case}.vb)[$&last] / 2)
  if abs(error) > abs(vm_err_mv)
    let vm_err_mv = error
  end
  let error = 1000 * (v(vmq{$case})[$&last] - v(x{$case}.vb)[$&last] / 2)
  if abs(error) > abs(vmq_err_mv)
    let vmq_err_mv = error
  end
end
meas tran idd_avg avg vsfast#branch from=1150u to=1200u
let idd_ua = -idd_avg * 1e6

echo "time_us = $&time_us"
echo "time_ramp_fast_us = $&time_ramp_fast_us"
echo "time_ramp_slow_us = $&time_ramp_slow_us"
echo "time_pd_us = $&time_pd_us"
echo "ibias_low_ua = $&ibias_low_ua"
echo "ibias_high_ua = $&ibias_high_ua"
echo "reference_ua = $&op1.reference_ua"
echo "vm_err_mv = $&vm_err_mv"
echo "vmq_err_mv = $&vmq_err_mv"
echo "reference_vm_err_mv = $&op1.reference_vm_err_mv"
echo "idd_ua = $&idd_ua"
.endc
