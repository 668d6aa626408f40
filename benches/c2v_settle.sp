C2V settling of a full-range charge step on the read-phase ticks

.param tick=462.963n edge=5n read=55.5556u
.param c0=0.495p dc8g=36f
* 0.2 % of the step is 0.17 mV, below the default tolerance on a 0.6 V node
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supplies and references
vsupply supply 0 pwl(0 0 {edge} {vdd})
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias block with the channel's loads
xbias vdd 0 vb 0 vm vmq ibias ib_gx ib_gy ib_gz bias
xdiode_x ib_gx ib_gx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y ib_gy ib_gy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_z ib_gz ib_gz 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* y and z excitation and the derivative clamps, and wire
cvm_load vm 0 3p

* sequencer lines, ten phases after power-up so that the bias and vmq have settled
* rst: until R.t2; g: plates on the gain-stage outputs (here VB) until R.t0;
* m: R.t1 to R.t3; vb1 and gnd2: the read step at R.t5
vrst rst 0 pwl(0 0 {edge} {vdd} {read+2*tick} {vdd} {read+2*tick+edge} 0)
vg g 0 pwl(0 0 {edge} {vdd} {read} {vdd} {read+edge} 0)
vm_line m 0 pwl(0 0 {read+tick} 0 {read+tick+edge} {vdd} {read+3*tick} {vdd} {read+3*tick+edge} 0)
vstep step 0 pwl(0 0 {read+5*tick} 0 {read+5*tick+edge} {vdd})
vlow low 0 0

* x excitation and plates; the transducer's capacitances change per run (alter)
xexcitation vdd 0 vb vm vb vb g m step low low step plate1 plate2 excitation
cplate1 plate1 mass {c0+dc8g}
cplate2 plate2 mass {c0-dc8g}
* wire load estimate
cwire_plate1 plate1 0 40f
* wire load estimate
cwire_plate2 plate2 0 40f

* y and z plates held, pad and ESD
cplates_held mass vb {4*c0}
cpad mass 0 2.33p

xc2v vdd 0 mass out vmq rst ibias c2v_core

* derivative inputs and wire
xsample out sample sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xhold sample 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rsample sample 0 1g
xsample_y out float_y sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_y float_y 0 20f
rfloat_y float_y 0 1g
xsample_z out float_z sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_z float_z 0 20f
rfloat_z float_z 0 1g
cwire out 0 50f

* copy of Cfb, for its value at this corner
vfeedback_copy feedback_top 0 0 ac 1
xfeedback_copy feedback_top 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
* Cfb at this corner, from the admittance of the copy at 1 MHz
ac lin 1 1meg 1meg
let cfb = abs(imag(i(vfeedback_copy))) / (2 * pi * 1e6)

* One run for each step: 8 g of either sign, 16 g, and 0 g.
* The baseline sample ends at R.t4 and the signal sample at R.t11, so both are read 5 ns
* before those edges. The reference is the charge that the plates moved between the two
* instants over Cfb, so no later point of the run is used.
* The read step takes about 0.6 pC from VB through its 1 kOhm source, and the dip reaches
* vmq through the divider, so every read moves by 0.2 to 0.5 mV whatever its sign. The 0 g
* run measures that shift, which CDS and the derivative remove, and it is taken out of the
* error; offset_mv prints it and error_total_pct keeps it in.
save v(out) v(plate1) v(plate2) v(vmq)

* 8 g
alter cplate1 = 0.531e-12
alter cplate2 = 0.459e-12
tran 2n 61u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran vmq_read find v(vmq) at=57.402452u
let charge = 0.531e-12 * (plate1_signal - plate1_baseline) + 0.459e-12 * (plate2_signal - plate2_baseline)
let ideal = -charge / ac1.cfb
let step = signal - baseline
let baseline_mv = 1000 * (baseline - vmq_read)

* -8 g
alter cplate1 = 0.459e-12
alter cplate2 = 0.531e-12
tran 2n 61u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran vmq_read find v(vmq) at=57.402452u
let charge = 0.459e-12 * (plate1_signal - plate1_baseline) + 0.531e-12 * (plate2_signal - plate2_baseline)
let ideal = -charge / ac1.cfb
let step = signal - baseline
let baseline_mv = 1000 * (baseline - vmq_read)

* 16 g
alter cplate1 = 0.567e-12
alter cplate2 = 0.423e-12
tran 2n 61u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran vmq_read find v(vmq) at=57.402452u
let charge = 0.567e-12 * (plate1_signal - plate1_baseline) + 0.423e-12 * (plate2_signal - plate2_baseline)
let ideal = -charge / ac1.cfb
let step = signal - baseline
let baseline_mv = 1000 * (baseline - vmq_read)

* 0 g
alter cplate1 = 0.495e-12
alter cplate2 = 0.495e-12
tran 2n 61u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran vmq_read find v(vmq) at=57.402452u
let charge = 0.495e-12 * (plate1_signal - plate1_baseline) + 0.495e-12 * (plate2_signal - plate2_baseline)
let ideal = -charge / ac1.cfb
let step = signal - baseline
let baseline_mv = 1000 * (baseline - vmq_read)

* errors against the ideal step, with and without the 0 g shift
let error_pos = 100 * abs(tran1.step - tran4.step - (tran1.ideal - tran4.ideal)) / abs(tran1.ideal - tran4.ideal)
let error_neg = 100 * abs(tran2.step - tran4.step - (tran2.ideal - tran4.ideal)) / abs(tran2.ideal - tran4.ideal)
let error_16g = 100 * abs(tran3.step - tran4.step - (tran3.ideal - tran4.ideal)) / abs(tran3.ideal - tran4.ideal)
let total_pos = 100 * abs(tran1.step - tran1.ideal) / abs(tran1.ideal)
let total_neg = 100 * abs(tran2.step - tran2.ideal) / abs(tran2.ideal)
let error_pct = max(error_pos, error_neg)
let error_total_pct = max(total_pos, total_neg)
let offset_mv = 1000 * (tran4.step - tran4.ideal)
let step_pos_mv = 1000 * tran1.step
let step_neg_mv = 1000 * tran2.step
let step_16g_mv = 1000 * tran3.step
let out_max_v = max(tran1.high, tran2.high)
let out_min_v = min(tran1.low, tran2.low)
let cfb_ff = ac1.cfb * 1e15
echo "error_pct = $&error_pct"
echo "error_pos_pct = $&error_pos"
echo "error_neg_pct = $&error_neg"
echo "error_16g_pct = $&error_16g"
echo "error_total_pct = $&error_total_pct"
echo "offset_mv = $&offset_mv"
echo "step_pos_mv = $&step_pos_mv"
echo "step_neg_mv = $&step_neg_mv"
echo "step_16g_mv = $&step_16g_mv"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
echo "out_16g_min_v = $&tran3.low"
echo "baseline_mv = $&tran1.baseline_mv"
echo "cfb_ff = $&cfb_ff"
.endc
.end
