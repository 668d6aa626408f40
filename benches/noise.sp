C2V read noise at the output, with CDS and sampled kT/C, an estimate

* ngspice has no periodic noise analysis, so this is an estimate. The C2V is taken
* in its read configuration, and its output noise density is weighted by the CDS
* transfer 4 sin^2(pi f T) between the baseline and signal samples (T = 7 ticks)
* before it is integrated. The kT/C of the 1 pF sampling capacitors is added for
* both samples. The vmq filter resistor is made silent because its noise belongs to
* the bias block. KLU breaks .noise, so the sparse solver is named.
.options sparse
.param tick=462.963n cs=1p mv_per_g=10.8m fs=30k

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
vquiet quiet 0 {vb/2} ac 1
rquiet quiet vmq 500k noisy=0
cquiet vmq 0 10p
ibias vdd ibias 0.5u
cbias ibias 0 1p
vread rst 0 0
btemperature celsius 0 v=temper

* transducer at rest, pad and ESD
cplates mass vb 2.97p
cpad mass 0 2.33p
rhold out mass 1g noisy=0

xc2v vdd 0 mass out vmq rst ibias c2v_core

* derivative inputs and wire
xsample out sample sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xgain_input sample 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
rsample sample 0 1g noisy=0
xsample_y out float_y sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_y float_y 0 20f
rfloat_y float_y 0 1g noisy=0
xsample_z out float_z sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cfloat_z float_z 0 20f
rfloat_z float_z 0 1g noisy=0
cwire out 0 50f

.control
op
let kelvin = v(celsius) + 273.15
noise v(out) vquiet dec 40 10 1g
setplot noise1
let f = frequency
let density = onoise_spectrum * onoise_spectrum
let weight = 4 * sin(pi * f * 7 * 462.963e-9) ^ 2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let plain_mid = 0.5 * (density[1,n-1] + density[0,n-2]) * df
let cds_mid = 0.5 * (density[1,n-1] * weight[1,n-1] + density[0,n-2] * weight[0,n-2]) * df
let plain_var = mean(plain_mid) * length(plain_mid)
let cds_var = mean(cds_mid) * length(cds_mid)
let ktc_var = 2 * 1.380649e-23 * op1.kelvin / 1e-12
let to_density = sqrt(2 / 30e3) / 10.8e-3 * 1e6
let c2v_ug = sqrt(cds_var) * to_density
let ktc_ug = sqrt(ktc_var) * to_density
let total_ug = sqrt(cds_var + ktc_var) * to_density
let plain_uv = sqrt(plain_var) * 1e6
let cds_uv = sqrt(cds_var) * 1e6
echo "ug_rthz = $&total_ug"
echo "c2v_ug_rthz = $&c2v_ug"
echo "ktc_ug_rthz = $&ktc_ug"
echo "c2v_plain_uv = $&plain_uv"
echo "c2v_cds_uv = $&cds_uv"
.endc
.end
