C2V open-loop gain and loop margins in read and reset

* Cfb and the reset switch sit inside the core, so no wire of the loop can be cut here.
* The loop gain is taken in the closed loop instead, with vmq driven, as
* T = v(mass) / (v(vmq) - v(mass)), which equals A * beta with both measured in place.
* A copy of the core broken at the input gate with a large L and C agreed within 2 deg.
* gbw_mhz is the read loop crossover divided by the measured feedback factor.

* bias block with the channel's loads
* Each configuration has its own bias block, so both see the current of this corner.
.subckt channel_bias vdd vb vmq ibias
xbias vdd 0 vb 0 vm vmq ibias ib_gx ib_gy ib_gz bias
* gain-stage bias diodes
xdiode_x ib_gx ib_gx 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y ib_gy ib_gy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_z ib_gz ib_gz 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* plates of one axis, clamps and wire on vm
cvm_load vm 0 5p
.ends channel_bias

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
xbias_read vdd vb vmq_bias_read ibias_read channel_bias
* loop probe, zero at DC
vprobe_read vmq_bias_read vmq_read 0 ac 1
vibias_read ibias_read ibias_core_read 0
xread sense_vdd 0 mass_read out_read vmq_read reset_off ibias_core_read c2v_core
* DC path for the floating mass in read, far below the band of interest
rhold_read out_read mass_read 1e9
cplates_read mass_read vb 2.97p
cpad_read mass_read 0 2.33p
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
xbias_reset vdd vb vmq_bias_reset ibias_reset channel_bias
vprobe_reset vmq_bias_reset vmq_reset 0 ac 1
xreset vdd 0 mass_reset out_reset vmq_reset reset_on ibias_reset c2v_core
cplates_reset mass_reset vb 2.97p
cpad_reset mass_reset 0 2.33p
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

* Starting guesses for the operating point. Without them Newton fails at ss_cold and the
* transient fallback leaves the read loop latched at a rail.
.nodeset v(mass_read)={vb/2} v(out_read)={vb/2} v(ibias_read)=0.69
.nodeset v(xread.stage1)=0.54 v(xread.mirror)=0.41 v(xread.fold_mass)=0.08 v(xread.fold_ref)=0.08
.nodeset v(xread.tail)=1.14 v(xread.bias_p)=0.52 v(xread.cascode_n)=0.79 v(xread.cascode_p)=0.29
.nodeset v(xbias_read.xbias.vn)=0.61 v(xbias_read.xbias.vp)=0.41 v(xbias_read.vm)={vb/2}
.nodeset v(xbias_read.xbias.x)=0.65 v(xbias_read.xbias.kill)={vdd}
.nodeset v(mass_reset)={vb/2} v(out_reset)={vb/2} v(ibias_reset)=0.69
.nodeset v(xreset.stage1)=0.54 v(xreset.mirror)=0.41 v(xreset.fold_mass)=0.08 v(xreset.fold_ref)=0.08
.nodeset v(xreset.tail)=1.14 v(xreset.bias_p)=0.52 v(xreset.cascode_n)=0.79 v(xreset.cascode_p)=0.29
.nodeset v(xbias_reset.xbias.vn)=0.61 v(xbias_reset.xbias.vp)=0.41 v(xbias_reset.vm)={vb/2}
.nodeset v(xbias_reset.xbias.x)=0.65 v(xbias_reset.xbias.kill)={vdd}

.control
op
let idd_ua = -i(vsense) * 1e6
* The extracted core has no device names, so the bias current is taken from a source in its pin.
let ibias_ua = i(vibias_read) * 1e6
* A fallback operating point leaves a loop off its input, and then no figure is printed.
let op_error_mv = 1000 * max(abs(v(mass_read) - v(vmq_read)), abs(v(mass_reset) - v(vmq_reset)))
if op_error_mv > 20
  echo "operating point off by $&op_error_mv mV, no figures"
  quit 1
end

ac dec 50 0.1 1g
let loop_read = v(mass_read) / (v(vmq_read) - v(mass_read))
let loop_reset = v(mass_reset) / (v(vmq_reset) - v(mass_reset))
let open_loop = v(out_read) / (v(vmq_read) - v(mass_read))
let gain_mag = db(open_loop)
let read_mag = db(loop_read)
let reset_mag = db(loop_reset)
let read_phase = 180 + 180 / pi * cph(loop_read)
let reset_phase = 180 + 180 / pi * cph(loop_reset)
let beta = mag(v(mass_read) / v(out_read))
meas ac gain_db find gain_mag at=1
meas ac read_crossover when read_mag=0
meas ac pm_read_deg find read_phase at=read_crossover
meas ac reset_crossover when reset_mag=0
meas ac pm_reset_deg find reset_phase at=reset_crossover
meas ac beta_read find beta at=read_crossover

let pm_deg = min(pm_read_deg, pm_reset_deg)
let gbw_mhz = read_crossover / beta_read / 1e6
let tau_read_us = 1e6 / (2 * pi * read_crossover)
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
echo "tau_read_us = $&tau_read_us"
echo "op_error_mv = $&op1.op_error_mv"
echo "idd_ua = $&op1.idd_ua"
echo "ibias_ua = $&op1.ibias_ua"
.endc
.end
