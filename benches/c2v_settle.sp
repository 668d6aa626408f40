C2V settling of a full-range charge step on the read-phase ticks, and of the read after it

.param tick=462.963n edge=5n read=55.5556u
.param reset={read+12*tick} read2={read+24*tick}
.param c0=0.495p dc8g=36f
* 0.2 % of the step is 0.17 mV, below the default tolerance on a 0.6 V node
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supplies and references
vsupply supply 0 dc {vdd} pwl(0 0 {edge} {vdd})
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias block with the channel's loads
xbias vdd 0 vb 0 vm vmq ibias ib_gx ib_gy ib_gz bias
xdiode_x ib_gx ib_gx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* y and z excitation and the derivative clamps, and wire
cvm_load vm 0 3p

* x lines on the tick table
* The C2V resets for ten phases after power-up, reads x at phase 10 (R), resets in phase 11 (D)
* and reads x again at phase 12 (R2), so that the second read follows a full reset phase.
* rst: to R.t2 and from D.t0 to R2.t2; g: plates on the gain-stage outputs (here VB) until R.t0
* and from D.t3 to R2.t0; m: R.t1 to R.t3 and R2.t1 to R2.t3; vb1: R.t5 to D.t2 and from R2.t5;
* gnd2: R.t5 to D.t0 and from R2.t5; vb2: D.t1 to D.t2
vrst rst 0 dc 0 pwl(0 0 {edge} {vdd} {read+2*tick} {vdd} {read+2*tick+edge} 0
+ {reset} 0 {reset+edge} {vdd} {read2+2*tick} {vdd} {read2+2*tick+edge} 0)
vg g 0 dc 0 pwl(0 0 {edge} {vdd} {read} {vdd} {read+edge} 0
+ {reset+3*tick} 0 {reset+3*tick+edge} {vdd} {read2} {vdd} {read2+edge} 0)
vm_line m 0 dc 0 pwl(0 0 {read+tick} 0 {read+tick+edge} {vdd} {read+3*tick} {vdd} {read+3*tick+edge} 0
+ {read2+tick} 0 {read2+tick+edge} {vdd} {read2+3*tick} {vdd} {read2+3*tick+edge} 0)
vvb1 vb1 0 dc {vdd} pwl(0 0 {read+5*tick} 0 {read+5*tick+edge} {vdd} {reset+2*tick} {vdd} {reset+2*tick+edge} 0
+ {read2+5*tick} 0 {read2+5*tick+edge} {vdd})
vgnd2 gnd2 0 dc {vdd} pwl(0 0 {read+5*tick} 0 {read+5*tick+edge} {vdd} {reset} {vdd} {reset+edge} 0
+ {read2+5*tick} 0 {read2+5*tick+edge} {vdd})
vvb2 vb2 0 dc 0 pwl(0 0 {reset+tick} 0 {reset+tick+edge} {vdd} {reset+2*tick} {vdd} {reset+2*tick+edge} 0)
vlow low 0 0

* x excitation and plates; the transducer's capacitances change per run (alter)
xexcitation vdd 0 vb vm vb vb g m vb1 vb2 low gnd2 plate1 plate2 excitation
cplate1 plate1 mass {c0+dc8g}
cplate2 plate2 mass {c0-dc8g}
* wire load estimate
cwire_plate1 plate1 0 40f
* wire load estimate
cwire_plate2 plate2 0 40f

* y and z lines
* The held stages are forced for the first six phases, as in the first period after reset, and
* their plates sit on VB from tick 2. y takes its stage at tick 3 of phase 7 and z at tick 3 of
* phase 9. The CMFB refresh runs from tick 3 to tick 11 of every reset phase after the forced
* state, phase 11 (D) included.
vforce force 0 dc 0 pwl(0 0 {edge} {vdd} {72*tick} {vdd} {72*tick+edge} 0)
vref ref 0 dc 0 pwl(0 0 {87*tick} 0 {87*tick+edge} {vdd} {95*tick} {vdd} {95*tick+edge} 0
+ {111*tick} 0 {111*tick+edge} {vdd} {119*tick} {vdd} {119*tick+edge} 0
+ {reset+3*tick} 0 {reset+3*tick+edge} {vdd} {reset+11*tick} {vdd} {reset+11*tick+edge} 0)
vvb_y vb_y 0 dc 0 pwl(0 0 {2*tick} 0 {2*tick+edge} {vdd} {87*tick} {vdd} {87*tick+edge} 0)
vg_y g_y 0 dc {vdd} pwl(0 0 {87*tick} 0 {87*tick+edge} {vdd})
vvb_z vb_z 0 dc 0 pwl(0 0 {2*tick} 0 {2*tick+edge} {vdd} {111*tick} {vdd} {111*tick+edge} 0)
vg_z g_z 0 dc {vdd} pwl(0 0 {111*tick} 0 {111*tick+edge} {vdd})

* y and z plates on their gain stages, trim code 10000
* The derivative's Cs already sits on the C2V output as the load below, so these copies give
* only the hold merged with the stage input, and their own Cs is put on vm.
xderivative_y vdd 0 vm vm force force vdd hold_y_p hold_y_n derivative
xgain_y vdd 0 ib_gy hold_y_p hold_y_n vb 0 ref force out_y_p out_y_n vdd 0 0 0 0 gain_stage
xexcitation_y vdd 0 vb vm out_y_p out_y_n g_y low vb_y vb_y low low plate_y1 plate_y2 excitation
cplate_y1 plate_y1 mass {c0}
cplate_y2 plate_y2 mass {c0}
* wire load estimate
cwire_plate_y1 plate_y1 0 40f
* wire load estimate
cwire_plate_y2 plate_y2 0 40f
xderivative_z vdd 0 vm vm force force vdd hold_z_p hold_z_n derivative
xgain_z vdd 0 ib_gz hold_z_p hold_z_n vb 0 ref force out_z_p out_z_n vdd 0 0 0 0 gain_stage
xexcitation_z vdd 0 vb vm out_z_p out_z_n g_z low vb_z vb_z low low plate_z1 plate_z2 excitation
cplate_z1 plate_z1 mass {c0}
cplate_z2 plate_z2 mass {c0}
* wire load estimate
cwire_plate_z1 plate_z1 0 40f
* wire load estimate
cwire_plate_z2 plate_z2 0 40f

* pad and ESD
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

* The reference analysis: the sources above hold their DC values, the state at the end of a read
* (R.t5 to R.t11: supply up, reset open, x plate 1 on VB and plate 2 on ground, y and z on their
* stages), while each transient run starts from its PWL value at time 0. rdc_path gives the mass a
* DC level for that operating point only and is opened before the transient runs; idrive drives a
* small-signal current into the mass and carries none in the transient.
rdc_path out mass 10g
idrive 0 mass dc 0 ac 1

.control
* The settled charge gain of the powered core, from a separate small-signal analysis at the end of
* a read: with a current I into the mass the output is -I/Y, and at frequencies far below the
* core's dominant pole the open-loop gain A is real, so Im(Y)/w = Cfb + (Cfb + Cmass)/A. That is
* the capacitance which a charge step sees once the read has settled; rdc_path only adds to Re(Y).
* 1 Hz and 10 Hz agree when A is real there.
ac dec 1 1 10
let yeff = -1 / v(out)
let cfb_vec = imag(yeff) / (2 * pi * real(frequency))
let cfb = cfb_vec[0]
let cfb_10hz = cfb_vec[1]
alter rdc_path = 1e20

* One run for each x displacement, held through both reads: 8 g of either sign, 16 g, and 0 g.
* Every sample is read 5 ns before the edge that ends it, the baseline at R.t4 and the signal
* at R.t11 of each read. The charge that the x plates moved between the two, over the settled
* capacitance of the analysis above, is the final value that the read settles to.
* The read step takes about 0.6 pC from VB through its 1 kOhm source, and the dip reaches
* vmq through the divider, so every read moves by a few millivolts whatever its sign, and the
* output drifts by the same amount in every run while the read lasts. The 0 g run measures both,
* which CDS and the derivative remove, and they are taken out of each step: the error is the step
* less the 0 g step, against the final value of the charge less the 0 g charge. offset_mv prints
* the shift, and error_total_pct keeps it in.
save v(out) v(plate1) v(plate2) v(vmq)

* 8 g
alter cplate1 = 0.531e-12
alter cplate2 = 0.459e-12
tran 2n 71.8u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran baseline2 find v(out) at=68.513564u
meas tran signal2 find v(out) at=71.754305u
meas tran plate1_baseline2 find v(plate1) at=68.513564u
meas tran plate1_signal2 find v(plate1) at=71.754305u
meas tran plate2_baseline2 find v(plate2) at=68.513564u
meas tran plate2_signal2 find v(plate2) at=71.754305u
meas tran high2 max v(out) from=68.513564u to=71.754305u
meas tran low2 min v(out) from=68.513564u to=71.754305u
meas tran vmq_read find v(vmq) at=57.402452u
meas tran reset_top max v(out) from=61.111156u to=67.587638u
meas tran reset_end find v(out) at=67.587638u
let charge = 0.531e-12 * (plate1_signal - plate1_baseline) + 0.459e-12 * (plate2_signal - plate2_baseline)
let charge2 = 0.531e-12 * (plate1_signal2 - plate1_baseline2) + 0.459e-12 * (plate2_signal2 - plate2_baseline2)
let ideal = -charge / ac1.cfb
let ideal2 = -charge2 / ac1.cfb
let step = signal - baseline
let step2 = signal2 - baseline2
let baseline_mv = 1000 * (baseline - vmq_read)

* -8 g
alter cplate1 = 0.459e-12
alter cplate2 = 0.531e-12
tran 2n 71.8u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran baseline2 find v(out) at=68.513564u
meas tran signal2 find v(out) at=71.754305u
meas tran plate1_baseline2 find v(plate1) at=68.513564u
meas tran plate1_signal2 find v(plate1) at=71.754305u
meas tran plate2_baseline2 find v(plate2) at=68.513564u
meas tran plate2_signal2 find v(plate2) at=71.754305u
meas tran high2 max v(out) from=68.513564u to=71.754305u
meas tran low2 min v(out) from=68.513564u to=71.754305u
meas tran vmq_read find v(vmq) at=57.402452u
meas tran reset_top max v(out) from=61.111156u to=67.587638u
meas tran reset_end find v(out) at=67.587638u
let charge = 0.459e-12 * (plate1_signal - plate1_baseline) + 0.531e-12 * (plate2_signal - plate2_baseline)
let charge2 = 0.459e-12 * (plate1_signal2 - plate1_baseline2) + 0.531e-12 * (plate2_signal2 - plate2_baseline2)
let ideal = -charge / ac1.cfb
let ideal2 = -charge2 / ac1.cfb
let step = signal - baseline
let step2 = signal2 - baseline2
let baseline_mv = 1000 * (baseline - vmq_read)

* 16 g
alter cplate1 = 0.567e-12
alter cplate2 = 0.423e-12
tran 2n 71.8u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran baseline2 find v(out) at=68.513564u
meas tran signal2 find v(out) at=71.754305u
meas tran plate1_baseline2 find v(plate1) at=68.513564u
meas tran plate1_signal2 find v(plate1) at=71.754305u
meas tran plate2_baseline2 find v(plate2) at=68.513564u
meas tran plate2_signal2 find v(plate2) at=71.754305u
meas tran high2 max v(out) from=68.513564u to=71.754305u
meas tran low2 min v(out) from=68.513564u to=71.754305u
meas tran vmq_read find v(vmq) at=57.402452u
meas tran reset_top max v(out) from=61.111156u to=67.587638u
meas tran reset_end find v(out) at=67.587638u
let charge = 0.567e-12 * (plate1_signal - plate1_baseline) + 0.423e-12 * (plate2_signal - plate2_baseline)
let charge2 = 0.567e-12 * (plate1_signal2 - plate1_baseline2) + 0.423e-12 * (plate2_signal2 - plate2_baseline2)
let ideal = -charge / ac1.cfb
let ideal2 = -charge2 / ac1.cfb
let step = signal - baseline
let step2 = signal2 - baseline2
let baseline_mv = 1000 * (baseline - vmq_read)

* 0 g
alter cplate1 = 0.495e-12
alter cplate2 = 0.495e-12
tran 2n 71.8u
meas tran baseline find v(out) at=57.402452u
meas tran signal find v(out) at=60.643193u
meas tran plate1_baseline find v(plate1) at=57.402452u
meas tran plate1_signal find v(plate1) at=60.643193u
meas tran plate2_baseline find v(plate2) at=57.402452u
meas tran plate2_signal find v(plate2) at=60.643193u
meas tran high max v(out) from=57.402452u to=60.643193u
meas tran low min v(out) from=57.402452u to=60.643193u
meas tran baseline2 find v(out) at=68.513564u
meas tran signal2 find v(out) at=71.754305u
meas tran plate1_baseline2 find v(plate1) at=68.513564u
meas tran plate1_signal2 find v(plate1) at=71.754305u
meas tran plate2_baseline2 find v(plate2) at=68.513564u
meas tran plate2_signal2 find v(plate2) at=71.754305u
meas tran high2 max v(out) from=68.513564u to=71.754305u
meas tran low2 min v(out) from=68.513564u to=71.754305u
meas tran vmq_read find v(vmq) at=57.402452u
meas tran reset_top max v(out) from=61.111156u to=67.587638u
meas tran reset_end find v(out) at=67.587638u
let charge = 0.495e-12 * (plate1_signal - plate1_baseline) + 0.495e-12 * (plate2_signal - plate2_baseline)
let charge2 = 0.495e-12 * (plate1_signal2 - plate1_baseline2) + 0.495e-12 * (plate2_signal2 - plate2_baseline2)
let ideal = -charge / ac1.cfb
let ideal2 = -charge2 / ac1.cfb
let step = signal - baseline
let step2 = signal2 - baseline2
let baseline_mv = 1000 * (baseline - vmq_read)

* errors against the final value, with the 0 g read taken out of the step and of the charge
let error_pos = 100 * abs(tran1.step - tran4.step - (tran1.ideal - tran4.ideal)) / abs(tran1.ideal - tran4.ideal)
let error_neg = 100 * abs(tran2.step - tran4.step - (tran2.ideal - tran4.ideal)) / abs(tran2.ideal - tran4.ideal)
let error_16g = 100 * abs(tran3.step - tran4.step - (tran3.ideal - tran4.ideal)) / abs(tran3.ideal - tran4.ideal)
let error_pos2 = 100 * abs(tran1.step2 - tran4.step2 - (tran1.ideal2 - tran4.ideal2)) / abs(tran1.ideal2 - tran4.ideal2)
let error_neg2 = 100 * abs(tran2.step2 - tran4.step2 - (tran2.ideal2 - tran4.ideal2)) / abs(tran2.ideal2 - tran4.ideal2)
let error_16g2 = 100 * abs(tran3.step2 - tran4.step2 - (tran3.ideal2 - tran4.ideal2)) / abs(tran3.ideal2 - tran4.ideal2)
* against the final value of the charge alone, with the 0 g shift kept in
let total_pos = 100 * abs(tran1.step - tran1.ideal) / abs(tran1.ideal)
let total_neg = 100 * abs(tran2.step - tran2.ideal) / abs(tran2.ideal)
let total_pos2 = 100 * abs(tran1.step2 - tran1.ideal2) / abs(tran1.ideal2)
let total_neg2 = 100 * abs(tran2.step2 - tran2.ideal2) / abs(tran2.ideal2)
let error_first = max(error_pos, error_neg)
let error_second = max(error_pos2, error_neg2)
let error_pct = max(error_first, error_second)
let error_total_pct = max(max(total_pos, total_neg), max(total_pos2, total_neg2))
let offset_mv = 1000 * (tran4.step - tran4.ideal)
let offset_second_mv = 1000 * (tran4.step2 - tran4.ideal2)
let step_pos_mv = 1000 * tran1.step
let step_neg_mv = 1000 * tran2.step
let step_16g_mv = 1000 * tran3.step
let step_pos_second_mv = 1000 * tran1.step2
let step_neg_second_mv = 1000 * tran2.step2
let out_max_v = max(max(tran1.high, tran2.high), max(tran1.high2, tran2.high2))
let out_min_v = min(min(tran1.low, tran2.low), min(tran1.low2, tran2.low2))
let out_16g_min_v = min(tran3.low, tran3.low2)
* top of the reset excursion and what the reset phase leaves of the read before it
let reset_top_v = max(max(tran1.reset_top, tran2.reset_top), max(tran3.reset_top, tran4.reset_top))
let reset_memory_mv = 1000 * max(abs(tran1.reset_end - tran4.reset_end), abs(tran2.reset_end - tran4.reset_end))
let cfb_ff = ac1.cfb * 1e15
let cfb_10hz_ff = ac1.cfb_10hz * 1e15
echo "error_pct = $&error_pct"
echo "error_first_pct = $&error_first"
echo "error_second_pct = $&error_second"
echo "error_pos_pct = $&error_pos"
echo "error_neg_pct = $&error_neg"
echo "error_pos_second_pct = $&error_pos2"
echo "error_neg_second_pct = $&error_neg2"
echo "error_16g_pct = $&error_16g"
echo "error_16g_second_pct = $&error_16g2"
echo "error_total_pct = $&error_total_pct"
echo "offset_mv = $&offset_mv"
echo "offset_second_mv = $&offset_second_mv"
echo "step_pos_mv = $&step_pos_mv"
echo "step_neg_mv = $&step_neg_mv"
echo "step_16g_mv = $&step_16g_mv"
echo "step_pos_second_mv = $&step_pos_second_mv"
echo "step_neg_second_mv = $&step_neg_second_mv"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
echo "out_16g_min_v = $&out_16g_min_v"
echo "reset_top_v = $&reset_top_v"
echo "reset_memory_mv = $&reset_memory_mv"
echo "baseline_mv = $&tran1.baseline_mv"
echo "cfb_ff = $&cfb_ff"
echo "cfb_10hz_ff = $&cfb_10hz_ff"
.endc
.end
