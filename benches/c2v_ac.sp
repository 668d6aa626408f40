C2V open-loop gain and loop margins in read and reset

* Cfb and the reset switch sit inside the core, so no wire of the loop can be cut here.
* The loop gain is taken in the closed loop instead, with vmq driven, as
* T = v(mass) / (v(vmq) - v(mass)), which equals A * beta with both measured in place.
* A copy of the core broken at the input gate with a large L and C agreed within 2 deg.
* gbw_mhz is the read loop crossover divided by the measured feedback factor.

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
vquiet quiet 0 {vb/2} ac 1
rquiet quiet vmq 1k
ibias_read vdd ibias_read 0.5u
cbias_read ibias_read 0 1p
ibias_reset vdd ibias_reset 0.5u
cbias_reset ibias_reset 0 1p
vreset_on reset_on 0 {vdd}
vreset_off reset_off 0 0
vsense sense_vdd vdd 0

* read configuration
xread sense_vdd 0 mass_read out_read vmq reset_off ibias_read c2v_core
* DC path for the floating mass in read, far below the band of interest
rhold_read out_read mass_read 1e9
cplates_read mass_read vb 2.97p
cpad_read mass_read 0 2.33p
xsample_read out_read sample_read sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xgain_input_read sample_read 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rsample_read sample_read 0 1e9
xsample_y_read out_read float_y_read sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_y_read float_y_read 0 20f
rfloat_y_read float_y_read 0 1e9
xsample_z_read out_read float_z_read sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_z_read float_z_read 0 20f
rfloat_z_read float_z_read 0 1e9
cwire_read out_read 0 50f

* reset configuration, with the full read load as the worse case
xreset vdd 0 mass_reset out_reset vmq reset_on ibias_reset c2v_core
cplates_reset mass_reset vb 2.97p
cpad_reset mass_reset 0 2.33p
xsample_reset out_reset sample_reset sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xgain_input_reset sample_reset 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rsample_reset sample_reset 0 1e9
xsample_y_reset out_reset float_y_reset sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_y_reset float_y_reset 0 20f
rfloat_y_reset float_y_reset 0 1e9
xsample_z_reset out_reset float_z_reset sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_z_reset float_z_reset 0 20f
rfloat_z_reset float_z_reset 0 1e9
cwire_reset out_reset 0 50f

.control
op
let idd_ua = -i(vsense) * 1e6
let gm1_us = @m.xread.xinput_mass.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6

ac dec 50 0.1 1g
let open_loop = v(out_read) / (v(vmq) - v(mass_read))
let loop_read = v(mass_read) / (v(vmq) - v(mass_read))
let loop_reset = v(mass_reset) / (v(vmq) - v(mass_reset))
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
echo "idd_ua = $&op1.idd_ua"
echo "gm1_us = $&op1.gm1_us"
.endc
.end
