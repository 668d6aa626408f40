C2V settling of an 8 g charge step on the read-phase ticks

.param tick=462.963n edge=5n read=55.5556u
.param c0=0.495p dc8g=36f
* 0.2 % of the step is 0.17 mV, below the default tolerance on a 0.6 V node
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supplies and references
vsupply supply 0 pwl(0 0 {edge} {vdd})
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
* vmq as a 5 us filter, which still meets the 30 us start-up
vquiet quiet 0 {vb/2}
rquiet quiet vmq 500k
cquiet vmq 0 10p
ibias vdd ibias 0.5u
cbias ibias 0 1p

* Reset is held from power-up for ten phases, so that the vmq filter has recovered
* from the supply ramp before the read phase starts.
vreset rst 0 pwl(0 0 {edge} {vdd} {read+2*tick} {vdd} {read+2*tick+edge} 0)

* x plates: VB until R.t1, Vm until the step at R.t5
vplate1 drive1 0 pwl(0 0 {edge} {vb} {read+tick} {vb} {read+tick+edge} {vb/2} {read+5*tick} {vb/2} {read+5*tick+edge} {vb})
vplate2 drive2 0 pwl(0 0 {edge} {vb} {read+tick} {vb} {read+tick+edge} {vb/2} {read+5*tick} {vb/2} {read+5*tick+edge} 0)
rplate1 drive1 plate1 2k
rplate2 drive2 plate2 2k
cplate1 plate1 mass {c0+dc8g}
cplate2 plate2 mass {c0-dc8g}

* y and z plates held, pad and ESD
cplates_held mass vb {4*c0}
cpad mass 0 2.33p

xc2v vdd 0 mass out vmq rst ibias c2v_core

* derivative inputs and wire
xsample out sample sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xgain_input sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rsample sample 0 1g
xsample_y out float_y sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_y float_y 0 20f
rfloat_y float_y 0 1g
xsample_z out float_z sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_z float_z 0 20f
rfloat_z float_z 0 1g
cwire out 0 50f

.control
save v(out) v(mass) v(rst)
tran 2n 81.2u
meas tran baseline find v(out) at=57.4074u
meas tran signal find v(out) at=61.1111u
meas tran final find v(out) at=81.1u
meas tran kick_low min v(mass) from=55.9u to=56.48u
meas tran reset_residual find v(mass) at=56.48u
let error = 100 * abs(signal - final) / abs(final - baseline)
let step = 1000 * (final - baseline)
echo "error_pct = $&error"
echo "step_mv = $&step"
print baseline signal final kick_low reset_residual
.endc
.end
