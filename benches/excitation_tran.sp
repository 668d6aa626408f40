Excitation read step and reset-phase ticks with 0.8 pF plates

.param tick = 462.963n
.param edge = 5n
* start of the read phase (R.t0)
.param t0 = 1u

* supply, VB and the stand-ins for the Vm buffer and the gain stage
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 10
vvb vbsource 0 {vb}
rvb vbsource vb 1k
vvm vmsource 0 {vb/2}
rvm vmsource vm 5k
vgp gpsource 0 {vb + 0.07}
rgp gpsource gp 10k
vgn gnsource 0 {vb - 0.07}
rgn gnsource gn 10k

xexc vdd 0 vb vm gp gn g m vb1 vb2 gnd1 gnd2 p1 p2 excitation

* plates, 0.495 pF to the mass and 0.305 pF of routing each
cplate1 p1 mass 0.495p
croute1 p1 0 0.305p
cplate2 p2 mass 0.495p
croute2 p2 0 0.305p

* rest of the mass node, held at 0.6 V
cmass mass 0 4.31p
rmass mass masshold 1k
vmass masshold 0 0.6

* controls on the tick table
vg g 0 pwl(0 0 100n {vdd} {t0} {vdd} {t0+edge} 0 {t0+15*tick} 0 {t0+15*tick+edge} {vdd})
vm m 0 pwl(0 0 {t0+tick} 0 {t0+tick+edge} {vdd} {t0+3*tick} {vdd} {t0+3*tick+edge} 0)
vvb1 vb1 0 pwl(0 0 {t0+5*tick} 0 {t0+5*tick+edge} {vdd} {t0+14*tick} {vdd} {t0+14*tick+edge} 0)
vgnd2 gnd2 0 pwl(0 0 {t0+5*tick} 0 {t0+5*tick+edge} {vdd} {t0+12*tick} {vdd} {t0+12*tick+edge} 0)
vvb2 vb2 0 pwl(0 0 {t0+13*tick} 0 {t0+13*tick+edge} {vdd} {t0+14*tick} {vdd} {t0+14*tick+edge} 0)
vgnd1 gnd1 0 0

.control
save time p1 p2 vsupply#branch vmass#branch vvm#branch
tran 0.2n 34.4u 0 2n

let tick = 462.963e-9
let step_start = 1e-6 + 5 * tick
let step_end = 1e-6 + 12 * tick

* plate levels before and after the read step
meas tran p1_before find v(p1) at=$&step_start
meas tran p2_before find v(p2) at=$&step_start
let at_end = step_end - 5e-9
meas tran p1_after find v(p1) at=$&at_end
meas tran p2_after find v(p2) at=$&at_end

* half-step crossings
let p1_half = (p1_before + p1_after) / 2
let p2_half = (p2_before + p2_after) / 2
meas tran p1_cross when v(p1)=$&p1_half rise=1 from=$&step_start
meas tran p2_cross when v(p2)=$&p2_half fall=1 from=$&step_start
let skew_ns = abs(p1_cross - p2_cross) * 1e9

* settling to 0.1 % of each step
let window = (time gt step_start) * (time lt at_end)
let tolerance1 = 1e-3 * abs(p1_after - p1_before)
let tolerance2 = 1e-3 * abs(p2_after - p2_before)
let late1 = vecmax(time * window * (abs(v(p1) - p1_after) gt tolerance1))
let late2 = vecmax(time * window * (abs(v(p2) - p2_after) gt tolerance2))
let settle_ns = (max(late1, late2) - step_start) * 1e9

* net charge onto the mass over the step tick
let next_tick = step_start + tick
meas tran qmass integ vmass#branch from=$&step_start to=$&next_tick
let qcm_fc = abs(qmass) * 1e15

* net charge taken from vm while m is closed
let m_start = 1e-6 + tick
let m_end = 1e-6 + 3 * tick + 10e-9
meas tran qvm integ vvm#branch from=$&m_start to=$&m_end
let qvm_fc = qvm * 1e15

* supply current over one sample period
let period_end = 1e-6 + 72 * tick
meas tran iavg avg vsupply#branch from=1u to=$&period_end
let idd_ua = -iavg * 1e6

echo "skew_ns = $&skew_ns"
echo "qcm_fc = $&qcm_fc"
echo "qvm_fc = $&qvm_fc"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
.endc
