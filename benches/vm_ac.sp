Vm buffer loop gain with and without the plates of the axis being read

* The buffer's loop closes inside the bias block, so no wire can be cut here. vmq, its
* reference input, is driven with a small current instead, and the loop gain is taken as
* T = v(vm) / (v(vmq) - v(vm)), as in the C2V loop testbench. A copy of the block broken at
* the gate of xb1 with a large L and C agreed within 0.1 deg at tt, ss_cold and ff_hot.
* The C2V takes vmq from a second, quiet bias block, because a C2V output that followed the
* drive would reach vm through the closed clamp and spoil T.

* bias block with the channel's blocks around vm
* m: x plates on vm (R.t1 to R.t3); clamp: x derivative node on vm (R.t2 to R.t4)
.subckt vm_loop vdd vb vm vmq vmq_quiet m clamp
xbias vdd 0 vb 0 vm vmq ib_c2v ib_gx ib_gy ib_gz bias
xdiode_x ib_gx ib_gx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y ib_gy ib_gy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_z ib_gz ib_gz 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* C2V in reset, holding the mass
xc2v vdd 0 mass c2v_out vmq_quiet vdd ib_c2v c2v_core
* C2V input gate on the driven vmq
cgate vmq 0 50f
cpad mass 0 2.33p
cw_c2v c2v_out 0 60f

* x excitation and derivative, y and z held on their gain stages (here VB)
xexc_x vdd 0 vb vm vb vb 0 m 0 0 0 0 xp1 xp2 excitation
xexc_y vdd 0 vb vm vb vb vdd 0 0 0 0 0 yp1 yp2 excitation
xexc_z vdd 0 vb vm vb vb vdd 0 0 0 0 0 zp1 zp2 excitation
xder_x vdd 0 c2v_out vm clamp clamp 0 xder_p xder_n derivative
xder_y vdd 0 c2v_out vm 0 0 vdd yder_p yder_n derivative
xder_z vdd 0 c2v_out vm 0 0 vdd zder_p zder_n derivative
* gain-stage inputs on the derivative holds
cgain_xp xder_p 0 0.5p
cgain_xn xder_n 0 0.5p
cgain_yp yder_p 0 0.5p
cgain_yn yder_n 0 0.5p
cgain_zp zder_p 0 0.5p
cgain_zn zder_n 0 0.5p

* plates on the mass, 40 fF of wire each
cxp1 xp1 mass 0.495p
cxp2 xp2 mass 0.495p
cyp1 yp1 mass 0.495p
cyp2 yp2 mass 0.495p
czp1 zp1 mass 0.495p
czp2 zp2 mass 0.495p
cw_xp1 xp1 0 40f
cw_xp2 xp2 0 40f
cw_yp1 yp1 0 40f
cw_yp2 yp2 0 40f
cw_zp1 zp1 0 40f
cw_zp2 zp2 0 40f
* wire load estimate
cw_vm vm 0 80f
.ends vm_loop

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhigh high 0 {vdd}
vlow low 0 0

* quiet reference for the two C2Vs
xquiet vdd vb vm_quiet vmq_quiet vmq_quiet low low vm_loop

* plates off vm, most of the period
xidle vdd vb vm_idle vmq_idle vmq_quiet low low vm_loop
iidle 0 vmq_idle dc 0 ac 1u

* x plates and clamp on vm
xplates vdd vb vm_plates vmq_plates vmq_quiet high high vm_loop
iplates 0 vmq_plates dc 0 ac 1u

* Starting guesses for the operating point, without which Newton fails at ss_cold
.nodeset v(vm_idle)={vb/2} v(vmq_idle)={vb/2} v(vm_plates)={vb/2} v(vmq_plates)={vb/2}
.nodeset v(vm_quiet)={vb/2} v(vmq_quiet)={vb/2}
.nodeset v(xquiet.mass)={vb/2} v(xquiet.c2v_out)={vb/2} v(xquiet.ib_c2v)=0.69
.nodeset v(xquiet.xc2v.stage1)=0.54 v(xquiet.xc2v.mirror)=0.41 v(xquiet.xc2v.fold_mass)=0.08
.nodeset v(xquiet.xc2v.fold_ref)=0.08 v(xquiet.xc2v.tail)=1.14 v(xquiet.xc2v.bias_p)=0.52
.nodeset v(xquiet.xc2v.cascode_n)=0.79 v(xquiet.xc2v.cascode_p)=0.29
.nodeset v(xquiet.xbias.vn)=0.61 v(xquiet.xbias.vp)=0.41 v(xquiet.xbias.x)=0.65 v(xquiet.xbias.kill)={vdd}
.nodeset v(xidle.mass)={vb/2} v(xidle.c2v_out)={vb/2} v(xidle.ib_c2v)=0.69
.nodeset v(xidle.xc2v.stage1)=0.54 v(xidle.xc2v.mirror)=0.41 v(xidle.xc2v.fold_mass)=0.08
.nodeset v(xidle.xc2v.fold_ref)=0.08 v(xidle.xc2v.tail)=1.14 v(xidle.xc2v.bias_p)=0.52
.nodeset v(xidle.xc2v.cascode_n)=0.79 v(xidle.xc2v.cascode_p)=0.29
.nodeset v(xidle.xbias.vn)=0.61 v(xidle.xbias.vp)=0.41 v(xidle.xbias.x)=0.65 v(xidle.xbias.kill)={vdd}
.nodeset v(xplates.mass)={vb/2} v(xplates.c2v_out)={vb/2} v(xplates.ib_c2v)=0.69
.nodeset v(xplates.xc2v.stage1)=0.54 v(xplates.xc2v.mirror)=0.41 v(xplates.xc2v.fold_mass)=0.08
.nodeset v(xplates.xc2v.fold_ref)=0.08 v(xplates.xc2v.tail)=1.14 v(xplates.xc2v.bias_p)=0.52
.nodeset v(xplates.xc2v.cascode_n)=0.79 v(xplates.xc2v.cascode_p)=0.29
.nodeset v(xplates.xbias.vn)=0.61 v(xplates.xbias.vp)=0.41 v(xplates.xbias.x)=0.65 v(xplates.xbias.kill)={vdd}

.control
op
let op_error_mv = 1000 * max(abs(v(vm_idle) - v(vmq_idle)), abs(v(vm_plates) - v(vmq_plates)))
if op_error_mv > 20
  echo "operating point off by $&op_error_mv mV, no figures"
  quit 1
end

ac dec 50 1 1g
let loop_idle = v(vm_idle) / (v(vmq_idle) - v(vm_idle))
let loop_plates = v(vm_plates) / (v(vmq_plates) - v(vm_plates))
let idle_mag = db(loop_idle)
let plates_mag = db(loop_plates)
let idle_phase = 180 + 180 / pi * cph(loop_idle)
let plates_phase = 180 + 180 / pi * cph(loop_plates)
meas ac gain_idle_db find idle_mag at=10
meas ac crossover_idle when idle_mag=0
meas ac pm_idle_deg find idle_phase at=crossover_idle
meas ac crossover_plates when plates_mag=0
meas ac pm_plates_deg find plates_phase at=crossover_plates

let pm_deg = min(pm_idle_deg, pm_plates_deg)
let crossover_idle_mhz = crossover_idle / 1e6
let crossover_plates_mhz = crossover_plates / 1e6
echo "pm_deg = $&pm_deg"
echo "crossover_idle_mhz = $&crossover_idle_mhz"
echo "crossover_plates_mhz = $&crossover_plates_mhz"
echo "op_error_mv = $&op1.op_error_mv"
.endc
.end
