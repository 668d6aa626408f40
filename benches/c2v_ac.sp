C2V open-loop gain and loop margins in read and reset

* Cfb and the reset switch sit inside the core, so no wire of the loop can be cut here.
* The loop gain is taken in the closed loop instead, with vmq driven, as
* T = v(mass) / (v(vmq) - v(mass)), which equals A * beta with both measured in place.
* A copy of the core broken at the input gate with a large L and C agreed within 2 deg.
* gbw_mhz is the read loop crossover divided by the measured feedback factor.

.param c0=0.495p

* bias block with the channel's loads
* Each configuration has its own bias block, so every one sees the current of this corner.
.subckt channel_bias vdd vb vm vmq ibias ib_gy ib_gz
xbias vdd 0 vb 0 vm vmq ibias ib_gx ib_gy ib_gz bias
* x gain-stage bias diode
xdiode_x ib_gx ib_gx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* plates of one axis, clamps and wire on vm
cvm_load vm 0 5p
.ends channel_bias

* held axis: plates on the mass through the excitation block, on a holding gain stage
* The derivative's Cs already sits on the C2V output as the load below, so this copy of the
* derivative gives only the hold merged with the stage input. Its own Cs is put on vm and its
* X node is clamped there, which gives X a DC level and touches neither the hold nor the stage.
.subckt held_axis vdd vb vm ibias mass
xderivative vdd 0 vm vm vdd 0 vdd hold_p hold_n derivative
xgain vdd 0 ibias hold_p hold_n vb 0 0 0 out_p out_n vdd 0 0 0 0 gain_stage
xexcitation vdd 0 vb vm out_p out_n vdd 0 0 0 0 0 plate1 plate2 excitation
cplate1 plate1 mass {c0}
cplate2 plate2 mass {c0}
* wire load estimate
cwire_plate1 plate1 0 40f
* wire load estimate
cwire_plate2 plate2 0 40f

* A holding stage has floating summing, CMFB and hold nodes, and a plain operating point
* leaves its outputs at a rail. The inductors give those nodes the levels that the autozero
* and the CMFB refresh store, as in gain_ac, and open above a few Hz, so the stage holds in
* the band of the loop. The forced state would pin the outputs to VB through the force
* switches, which is the ideal load that this testbench replaces.
lsum1 out_n xgain.sum1 1e12
lsum2 out_p xgain.sum2 1e12
lhold_p hold_p vm 1e12
lhold_n hold_n vm 1e12
bcm cm_level 0 v=v(xgain.cmref) + 10 * ((v(out_p) + v(out_n)) / 2 - v(vb))
lcm cm_level xgain.cmc 1e12
.ends held_axis

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
cvb vb 0 20p
vreset_on reset_on 0 {vdd}
vreset_off reset_off 0 0
vsense sense_vdd vdd 0

* read configuration
xbias_read vdd vb vm_read vmq_bias_read ibias_read ib_gy_read ib_gz_read channel_bias
* loop probe, zero at DC
vprobe_read vmq_bias_read vmq_read 0 ac 1
vibias_read ibias_read ibias_core_read 0
xread sense_vdd 0 mass_read out_read vmq_read reset_off ibias_core_read c2v_core
* DC path for the floating mass in read, far below the band of interest
rhold_read out_read mass_read 1e9
* x plates on VB and vss, pad and ESD
cplates_read mass_read vb {2*c0}
cpad_read mass_read 0 2.33p
xheld_y_read vdd vb vm_read ib_gy_read mass_read held_axis
xheld_z_read vdd vb vm_read ib_gz_read mass_read held_axis
xsample_read out_read sample_read sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xhold_read sample_read 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rsample_read sample_read 0 1e9
xsample_y_read out_read float_y_read sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_y_read float_y_read 0 20f
rfloat_y_read float_y_read 0 1e9
xsample_z_read out_read float_z_read sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_z_read float_z_read 0 20f
rfloat_z_read float_z_read 0 1e9
cwire_read out_read 0 50f

* reset configuration, with the full read load as the worse case
xbias_reset vdd vb vm_reset vmq_bias_reset ibias_reset ib_gy_reset ib_gz_reset channel_bias
vprobe_reset vmq_bias_reset vmq_reset 0 ac 1
xreset vdd 0 mass_reset out_reset vmq_reset reset_on ibias_reset c2v_core
cplates_reset mass_reset vb {2*c0}
cpad_reset mass_reset 0 2.33p
xheld_y_reset vdd vb vm_reset ib_gy_reset mass_reset held_axis
xheld_z_reset vdd vb vm_reset ib_gz_reset mass_reset held_axis
xsample_reset out_reset sample_reset sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xhold_reset sample_reset 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rsample_reset sample_reset 0 1e9
xsample_y_reset out_reset float_y_reset sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_y_reset float_y_reset 0 20f
rfloat_y_reset float_y_reset 0 1e9
xsample_z_reset out_reset float_z_reset sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_z_reset float_z_reset 0 20f
rfloat_z_reset float_z_reset 0 1e9
cwire_reset out_reset 0 50f

* reset configuration at the top of the reset excursion
* The plate moves at D.t0 and D.t1 carry the mass and the output up to about 0.77 V before the
* loop brings them back. The reference input is driven there, so the unity-feedback loop sits
* at that level with the same loads.
.param reset_top=0.77
xbias_top vdd vb vm_top vmq_divider_top ibias_top ib_gy_top ib_gz_top channel_bias
vreference_top reference_top 0 {reset_top}
rreference_top reference_top vmq_bias_top 1k
vprobe_top vmq_bias_top vmq_top 0 ac 1
xtop vdd 0 mass_top out_top vmq_top reset_on ibias_top c2v_core
cplates_top mass_top vb {2*c0}
cpad_top mass_top 0 2.33p
xheld_y_top vdd vb vm_top ib_gy_top mass_top held_axis
xheld_z_top vdd vb vm_top ib_gz_top mass_top held_axis
xsample_top out_top sample_top sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xhold_top sample_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rsample_top sample_top 0 1e9
xsample_y_top out_top float_y_top sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_y_top float_y_top 0 20f
rfloat_y_top float_y_top 0 1e9
xsample_z_top out_top float_z_top sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
cfloat_z_top float_z_top 0 20f
rfloat_z_top float_z_top 0 1e9
cwire_top out_top 0 50f

* starting guesses for the operating point
* Without the guesses on the cores Newton fails at ss_cold once the held stages are in, and the
* transient fallback leaves a loop latched at a rail. The core at the top of the reset excursion
* has its tail 0.17 V higher.
.nodeset v(mass_read)={vb/2} v(out_read)={vb/2} v(ibias_read)=0.69
.nodeset v(mass_reset)={vb/2} v(out_reset)={vb/2} v(ibias_reset)=0.69
.nodeset v(mass_top)={reset_top} v(out_top)={reset_top} v(ibias_top)=0.69
.nodeset v(xread.stage1)=0.54 v(xread.mirror)=0.41 v(xread.fold_mass)=0.08 v(xread.fold_ref)=0.08
.nodeset v(xread.tail)=1.14 v(xread.bias_p)=0.52 v(xread.cascode_n)=0.79 v(xread.cascode_p)=0.29
.nodeset v(xreset.stage1)=0.54 v(xreset.mirror)=0.41 v(xreset.fold_mass)=0.08 v(xreset.fold_ref)=0.08
.nodeset v(xreset.tail)=1.14 v(xreset.bias_p)=0.52 v(xreset.cascode_n)=0.79 v(xreset.cascode_p)=0.29
.nodeset v(xtop.stage1)=0.54 v(xtop.mirror)=0.41 v(xtop.fold_mass)=0.08 v(xtop.fold_ref)=0.08
.nodeset v(xtop.tail)={reset_top+0.49} v(xtop.bias_p)=0.52 v(xtop.cascode_n)=0.79 v(xtop.cascode_p)=0.29
.nodeset v(xbias_read.xbias.vn)=0.61 v(xbias_read.xbias.vp)=0.41 v(vm_read)={vb/2}
.nodeset v(xbias_read.xbias.x)=0.65 v(xbias_read.xbias.kill)={vdd}
.nodeset v(xbias_reset.xbias.vn)=0.61 v(xbias_reset.xbias.vp)=0.41 v(vm_reset)={vb/2}
.nodeset v(xbias_reset.xbias.x)=0.65 v(xbias_reset.xbias.kill)={vdd}
.nodeset v(xbias_top.xbias.vn)=0.61 v(xbias_top.xbias.vp)=0.41 v(vm_top)={vb/2}
.nodeset v(xbias_top.xbias.x)=0.65 v(xbias_top.xbias.kill)={vdd}
.nodeset v(xheld_y_read.out_p)={vb} v(xheld_y_read.out_n)={vb} v(xheld_z_read.out_p)={vb} v(xheld_z_read.out_n)={vb}
.nodeset v(xheld_y_reset.out_p)={vb} v(xheld_y_reset.out_n)={vb} v(xheld_z_reset.out_p)={vb} v(xheld_z_reset.out_n)={vb}
.nodeset v(xheld_y_top.out_p)={vb} v(xheld_y_top.out_n)={vb} v(xheld_z_top.out_p)={vb} v(xheld_z_top.out_n)={vb}

.control
op
let idd_ua = -i(vsense) * 1e6
* The extracted core has no device names, so the bias current is taken from a source in its pin.
let ibias_ua = i(vibias_read) * 1e6
* A fallback operating point leaves a loop off its input, and then no figure is printed.
let op_error_mv = 1000 * max(abs(v(mass_read) - v(vmq_read)), abs(v(mass_reset) - v(vmq_reset)))
let op_error_mv = max(op_error_mv, 1000 * abs(v(mass_top) - v(vmq_top)))
* A holding stage off its common mode loads the mass unlike the channel, so it stops the run too.
let held_cm = vector(6)
let held_cm[0] = (v(xheld_y_read.out_p) + v(xheld_y_read.out_n)) / 2
let held_cm[1] = (v(xheld_z_read.out_p) + v(xheld_z_read.out_n)) / 2
let held_cm[2] = (v(xheld_y_reset.out_p) + v(xheld_y_reset.out_n)) / 2
let held_cm[3] = (v(xheld_z_reset.out_p) + v(xheld_z_reset.out_n)) / 2
let held_cm[4] = (v(xheld_y_top.out_p) + v(xheld_y_top.out_n)) / 2
let held_cm[5] = (v(xheld_z_top.out_p) + v(xheld_z_top.out_n)) / 2
let held_cm_mv = 1000 * vecmax(abs(held_cm - v(vb)))
let held_vctrl_mv = 1000 * max(abs(v(xheld_y_read.out_p) - v(xheld_y_read.out_n)), abs(v(xheld_z_read.out_p) - v(xheld_z_read.out_n)))
let top_out_v = v(out_top)
if op_error_mv > 20
  echo "operating point off by $&op_error_mv mV, no figures"
  quit 1
end
if held_cm_mv > 50
  echo "held gain stages $&held_cm_mv mV off VB, no figures"
  quit 1
end

ac dec 50 0.1 1g
let loop_read = v(mass_read) / (v(vmq_read) - v(mass_read))
let loop_reset = v(mass_reset) / (v(vmq_reset) - v(mass_reset))
let loop_top = v(mass_top) / (v(vmq_top) - v(mass_top))
let open_loop = v(out_read) / (v(vmq_read) - v(mass_read))
let gain_mag = db(open_loop)
let read_mag = db(loop_read)
let reset_mag = db(loop_reset)
let top_mag = db(loop_top)
let read_phase = 180 + 180 / pi * cph(loop_read)
let reset_phase = 180 + 180 / pi * cph(loop_reset)
let top_phase = 180 + 180 / pi * cph(loop_top)
let beta = mag(v(mass_read) / v(out_read))
meas ac gain_db find gain_mag at=1
meas ac read_crossover when read_mag=0
meas ac pm_read_deg find read_phase at=read_crossover
meas ac reset_crossover when reset_mag=0
meas ac pm_reset_deg find reset_phase at=reset_crossover
meas ac top_crossover when top_mag=0
meas ac pm_reset_high_deg find top_phase at=top_crossover
meas ac beta_read find beta at=read_crossover

let pm_deg = min(min(pm_read_deg, pm_reset_deg), pm_reset_high_deg)
let gbw_mhz = read_crossover / beta_read / 1e6
let tau_read_us = 1e6 / (2 * pi * read_crossover)
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "tau_read_us = $&tau_read_us"
echo "op_error_mv = $&op1.op_error_mv"
echo "held_cm_mv = $&op1.held_cm_mv"
echo "held_vctrl_mv = $&op1.held_vctrl_mv"
echo "reset_high_out_v = $&op1.top_out_v"
echo "idd_ua = $&op1.idd_ua"
echo "ibias_ua = $&op1.ibias_ua"
.endc
.end
