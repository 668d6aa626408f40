gain_ac: gain-stage loop gains with the loops broken at the OTA inputs and at the CMFB control node

* supplies and references
vsup vsupply 0 {vdd}
rsup vsupply vdd 10
vvb vbsrc 0 {vb}
rvb vbsrc vb 1k
vvm vmsrc 0 {vb/2}
rvm vmsrc vm 1k
* the stage's current from the channel's bias block, on its own branch of the supply
vsenseb vdd vddb 0
xsrc vddb vb ibsrc bias_source
vib ibsrc ibias 0
vc2v c2v 0 {vb/2}
rc2v c2v in 1k

* switch states, set per configuration below
vaz az 0 0
vref ref 0 0
vforce force 0 0
vclamp clamp 0 {vdd}
vconn conn 0 0
vmerge merge 0 {vdd}

.include "cells/gain_stage.spice"
.include "benches/bias_source.spice"

* derivative as the source, core split at its three loop nodes
xder vdd 0 in vm clamp conn merge yp yn derivative
xgain vdd 0 ibias yp yn vb az ref force outp outn vdd 0 0 0 0
+ gate1 gate2 sum1 sum2 cmgate cmc cmref gain_stage_core

* Tian probes: a voltage and a current run at each break give the return ratio with the
* loading of the break included
vinj1 gate1 sum1 dc 0 ac 0
vinj2 gate2 sum2 dc 0 ac 0
iinj1 0 gate1 dc 0 ac 0
iinj2 0 gate2 dc 0 ac 0
vinjcm cmgate cmc dc 0 ac 0
iinjcm 0 cmgate dc 0 ac 0

* DC-only paths for nodes that the switches leave floating
* The inductors set the autozero operating point and open above a few Hz.
lsum1 outn sum1 1e12
lsum2 outp sum2 1e12
lyp yp vm 1e12
lyn yn vm 1e12
bcm cmdc 0 v=v(cmref) + 10*((v(outp)+v(outn))/2 - v(vb))
lcm cmdc cmc 1e12

* the bias block's conducting state
.nodeset v(xsrc.xbias.vn)=0.61 v(xsrc.xbias.vp)=0.41 v(xsrc.xbias.x)=0.65 v(xsrc.xbias.kill)={vdd}

* plates, 0.495 pF to the mass plus routing
cplate1 outp 0 0.8p
cplate2 outn 0 0.8p

.control
save all
op
let supply = v(vdd)
set supply = $&supply

* the stage's supply current, with the current that it draws through ibias, in autozero
alter vaz dc = $supply
op
let idd = (-i(vsup) - i(vsenseb) + i(vib))*1e6
set idd_ua = $&idd
let ib = i(vib)*1e6
set ibias_ua = $&ib

* autozero: unity feedback, plates off
alter cplate1 = 1f
alter cplate2 = 1f
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj2[acphase] = 180
ac dec 40 100 1g
let a1 = (v(gate1) - v(gate2))/2
let b1 = -(i(vinj1) - i(vinj2))/2
set pv = $curplot
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj2[acphase] = 180
ac dec 40 100 1g
let c2 = (v(gate1) - v(gate2))/2
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_az when loopdb=0
meas ac ph_az find loopph at=fu_az
let pm = 180 + ph_az
set pm_az_deg = $&pm
alter @iinj1[acmag] = 0
alter @iinj2[acmag] = 0
alter @vinjcm[acmag] = 1
ac dec 40 100 1g
let a1 = v(cmgate)
let b1 = -i(vinjcm)
set pv = $curplot
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 40 100 1g
let c2 = v(cmgate)
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm_az when loopdb=0
meas ac ph_cm_az find loopph at=fu_cm_az
let pm = 180 + ph_cm_az
set pm_cm_az_deg = $&pm
alter @iinjcm[acmag] = 0

* amplify: Y on X and the C2V output, plates off
alter vaz dc = 0
alter vclamp dc = 0
alter vconn dc = $supply
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj2[acphase] = 180
ac dec 40 100 1g
let gain = db((v(outp) - v(outn))/(v(gate1) - v(gate2)))
meas ac gain_ota find gain at=100
set gain_db = $&gain_ota
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj2[acphase] = 180
ac dec 40 100 1g
let a1 = (v(gate1) - v(gate2))/2
let b1 = -(i(vinj1) - i(vinj2))/2
set pv = $curplot
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj2[acphase] = 180
ac dec 40 100 1g
let c2 = (v(gate1) - v(gate2))/2
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_amp when loopdb=0
meas ac ph_amp find loopph at=fu_amp
let pm = 180 + ph_amp
set pm_amp_deg = $&pm
alter @iinj1[acmag] = 0
alter @iinj2[acmag] = 0
alter @vinjcm[acmag] = 1
ac dec 40 100 1g
let a1 = v(cmgate)
let b1 = -i(vinjcm)
set pv = $curplot
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 40 100 1g
let c2 = v(cmgate)
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm_amp when loopdb=0
meas ac ph_cm_amp find loopph at=fu_cm_amp
let pm = 180 + ph_cm_amp
set pm_cm_amp_deg = $&pm
alter @iinjcm[acmag] = 0

* amplify with the plates on the outputs
alter cplate1 = 0.8p
alter cplate2 = 0.8p
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj2[acphase] = 180
ac dec 40 100 1g
let a1 = (v(gate1) - v(gate2))/2
let b1 = -(i(vinj1) - i(vinj2))/2
set pv = $curplot
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj2[acphase] = 180
ac dec 40 100 1g
let c2 = (v(gate1) - v(gate2))/2
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_ampp when loopdb=0
meas ac ph_ampp find loopph at=fu_ampp
let pm = 180 + ph_ampp
set pm_ampp_deg = $&pm
alter @iinj1[acmag] = 0
alter @iinj2[acmag] = 0

* hold: Y floating, plates on the outputs
alter vclamp dc = $supply
alter vconn dc = 0
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj2[acphase] = 180
ac dec 40 100 1g
let a1 = (v(gate1) - v(gate2))/2
let b1 = -(i(vinj1) - i(vinj2))/2
set pv = $curplot
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj2[acphase] = 180
ac dec 40 100 1g
let c2 = (v(gate1) - v(gate2))/2
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_hold when loopdb=0
meas ac ph_hold find loopph at=fu_hold
let pm = 180 + ph_hold
set pm_hold_deg = $&pm
alter @iinj1[acmag] = 0
alter @iinj2[acmag] = 0
alter @vinjcm[acmag] = 1
ac dec 40 100 1g
let a1 = v(cmgate)
let b1 = -i(vinjcm)
set pv = $curplot
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 40 100 1g
let c2 = v(cmgate)
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm_hold when loopdb=0
meas ac ph_cm_hold find loopph at=fu_cm_hold
let pm = 180 + ph_cm_hold
set pm_cm_hold_deg = $&pm
alter @iinjcm[acmag] = 0

* refresh of another axis: refresh capacitors on the outputs and cmc, plates on
alter vref dc = $supply
alter @vinjcm[acmag] = 1
ac dec 40 100 1g
let a1 = v(cmgate)
let b1 = -i(vinjcm)
set pv = $curplot
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 40 100 1g
let c2 = v(cmgate)
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm_refp when loopdb=0
meas ac ph_cm_refp find loopph at=fu_cm_refp
let pm = 180 + ph_cm_refp
set pm_cm_refp_deg = $&pm
alter @iinjcm[acmag] = 0

* own refresh: the plates are still on VB
alter cplate1 = 1f
alter cplate2 = 1f
alter @vinjcm[acmag] = 1
ac dec 40 100 1g
let a1 = v(cmgate)
let b1 = -i(vinjcm)
set pv = $curplot
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 40 100 1g
let c2 = v(cmgate)
let loop = {$pv}.a1/({$pv}.a1*{$pv}.a1 + {$pv}.b1*c2) - 1
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fu_cm_ref when loopdb=0
meas ac ph_cm_ref find loopph at=fu_cm_ref
let pm = 180 + ph_cm_ref
set pm_cm_ref_deg = $&pm
alter @iinjcm[acmag] = 0

* worst differential and common-mode margins
let worst = $pm_az_deg
if $pm_amp_deg < worst
  let worst = $pm_amp_deg
end
if $pm_ampp_deg < worst
  let worst = $pm_ampp_deg
end
if $pm_hold_deg < worst
  let worst = $pm_hold_deg
end
set pm_worst = $&worst
let worst = $pm_cm_az_deg
if $pm_cm_amp_deg < worst
  let worst = $pm_cm_amp_deg
end
if $pm_cm_hold_deg < worst
  let worst = $pm_cm_hold_deg
end
if $pm_cm_refp_deg < worst
  let worst = $pm_cm_refp_deg
end
if $pm_cm_ref_deg < worst
  let worst = $pm_cm_ref_deg
end
set pm_cm_worst = $&worst
echo "pm_deg = $pm_worst"
echo "pm_hold_deg = $pm_hold_deg"
echo "pm_amp_deg = $pm_amp_deg"
echo "pm_amp_plates_deg = $pm_ampp_deg"
echo "pm_az_deg = $pm_az_deg"
echo "pm_cm_deg = $pm_cm_worst"
echo "pm_cm_az_deg = $pm_cm_az_deg"
echo "pm_cm_amp_deg = $pm_cm_amp_deg"
echo "pm_cm_hold_deg = $pm_cm_hold_deg"
echo "pm_cm_ref_deg = $pm_cm_ref_deg"
echo "pm_cm_ref_plates_deg = $pm_cm_refp_deg"
echo "gain_db = $gain_db"
echo "idd_ua = $idd_ua"
echo "ibias_ua = $ibias_ua"
.endc
.end
