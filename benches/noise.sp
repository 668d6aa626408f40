C2V read noise at the output, with CDS and every sampled kT/C, an estimate

* ngspice has no periodic noise analysis, so this is an estimate. The read path is taken in
* the read configuration after the step, with the x plates on VB and vss through the excitation
* block, the y and z plates held on their gain stages and the x derivative joined to its hold.
* The output noise density is weighted by the CDS transfer 4 sin^2(pi f T) between the
* baseline and signal samples (T = 7 ticks) before it is integrated. Two sampled terms are
* added. When m opens at R.t3, vm and the plate switches leave their noise on the x plates,
* and the step moves it onto the output with 2 C0 / Cfb. The clamp opening at R.t4, the hold
* opening at R.t11 and the split of the memory at R.t2 each leave kT/C, which the derivative sees
* behind its divider alpha.
* KLU breaks .noise, so the sparse solver is named.
.options sparse
.param c0=0.495p

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 10
vreference reference 0 {vb}
rreference reference vb 1k
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
vhigh high 0 {vdd}
btemperature celsius 0 v=temper
* small-signal probe on vmq, which moves the C2V output and nothing else of the read path
iprobe 0 vmq dc 0 ac 1n

xbias vdd 0 vb 0 vm vmq ib_c2v ib_gx ib_gy ib_gz bias
xc2v vdd 0 mass c2v_out vmq 0 ib_c2v c2v_core
* DC path for the floating mass in read
rhold c2v_out mass 1g noisy=0
cpad mass 0 2.33p
cw_c2v c2v_out 0 60f
* wire load estimate
cw_vm vm 0 80f

* x plates after the step, y and z plates on their gain stages
xexc_x vdd 0 vb vm gx_p gx_n 0 0 high 0 0 high xp1 xp2 excitation
xexc_y vdd 0 vb vm gy_p gy_n high 0 0 0 0 0 yp1 yp2 excitation
xexc_z vdd 0 vb vm gz_p gz_n high 0 0 0 0 0 zp1 zp2 excitation
cxp1 xp1 mass {c0}
cxp2 xp2 mass {c0}
cyp1 yp1 mass {c0}
cyp2 yp2 mass {c0}
czp1 zp1 mass {c0}
czp2 zp2 mass {c0}
cw_xp1 xp1 0 40f
cw_xp2 xp2 0 40f
cw_yp1 yp1 0 40f
cw_yp2 yp2 0 40f
cw_zp1 zp1 0 40f
cw_zp2 zp2 0 40f

* derivatives: x sampling onto its hold, y and z merged with their gain stages
xder_x vdd 0 c2v_out vm 0 high 0 dx_p dx_n derivative
xder_y vdd 0 c2v_out vm 0 0 high dy_p dy_n derivative
xder_z vdd 0 c2v_out vm 0 0 high dz_p dz_n derivative

* gain stages holding, trim code 10000
xgain_x vdd 0 ib_gx dx_p dx_n vb 0 0 0 gx_p gx_n high 0 0 0 0 gain_stage
xgain_y vdd 0 ib_gy dy_p dy_n vb 0 0 0 gy_p gy_n high 0 0 0 0 gain_stage
xgain_z vdd 0 ib_gz dz_p dz_n vb 0 0 0 gz_p gz_n high 0 0 0 0 gain_stage

* DC-only paths for the nodes that the open switches leave floating
* The inductors set the held operating point and are open in the noise band. They reach
* the gain stages' summing and CMFB nodes by their hierarchical names.
lsx1 gx_n xgain_x.sum1 1e12
lsx2 gx_p xgain_x.sum2 1e12
lsy1 gy_n xgain_y.sum1 1e12
lsy2 gy_p xgain_y.sum2 1e12
lsz1 gz_n xgain_z.sum1 1e12
lsz2 gz_p xgain_z.sum2 1e12
ldx_n dx_n vm 1e12
ldy_p dy_p vm 1e12
ldy_n dy_n vm 1e12
ldz_p dz_p vm 1e12
ldz_n dz_n vm 1e12
bcmx cmx 0 v=v(xgain_x.cmref) + 10 * ((v(gx_p) + v(gx_n)) / 2 - v(vb))
lcmx cmx xgain_x.cmc 1e12
bcmy cmy 0 v=v(xgain_y.cmref) + 10 * ((v(gy_p) + v(gy_n)) / 2 - v(vb))
lcmy cmy xgain_y.cmc 1e12
bcmz cmz 0 v=v(xgain_z.cmref) + 10 * ((v(gz_p) + v(gz_n)) / 2 - v(vb))
lcmz cmz xgain_z.cmc 1e12

.nodeset v(mass)={vb/2} v(c2v_out)={vb/2} v(ib_c2v)=0.69
.nodeset v(xc2v.stage1)=0.54 v(xc2v.mirror)=0.41 v(xc2v.fold_mass)=0.08 v(xc2v.fold_ref)=0.08
.nodeset v(xc2v.tail)=1.14 v(xc2v.bias_p)=0.52 v(xc2v.cascode_n)=0.79 v(xc2v.cascode_p)=0.29
.nodeset v(xbias.vn)=0.61 v(xbias.vp)=0.41 v(vm)={vb/2} v(vmq)={vb/2} v(xbias.x)=0.65
.nodeset v(xbias.kill)={vdd}

.control
op
let kelvin = v(celsius) + 273.15
let op_error_mv = 1000 * abs(v(mass) - v(vmq))

if op_error_mv > 20
  echo "operating point off by $&op_error_mv mV, no figures"
  quit 1
end

* derivative divider alpha
ac lin 1 10k 10k
let alpha = mag(v(xder_x.hsig) / v(c2v_out))

* C2V output, CDS weighted
noise v(c2v_out) iprobe dec 40 10 1g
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

* vm as the plates see it when m opens
noise v(vm) iprobe dec 40 10 1g
setplot noise3
let f = frequency
let density = onoise_spectrum * onoise_spectrum
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let vm_mid = 0.5 * (density[1,n-1] + density[0,n-2]) * df
let vm_var = mean(vm_mid) * length(vm_mid)

* sampled terms, referred to the C2V output
* The plate node is C0 with 40 fF of wire and about 15 fF of switch junctions.
let kt = 1.380649e-23 * op1.kelvin
let plate_node = 0.55e-12
let cfb = 0.5e-12
let plate_var = (2 * 0.495e-12 / cfb) ^ 2 * vm_var + 2 * (0.495e-12 / cfb) ^ 2 * kt / plate_node
* X and the hold carry Cs, CH and about 40 fF, the hold alone CH and about 30 fF, and the gain-stage
* input after the split C1 and about 30 fF.
let derivative_var = kt * (1 / 3.24e-12 + 1 / 2.03e-12 + 1 / 0.53e-12) / ac1.alpha ^ 2

let to_density = sqrt(2 / 30e3) / 10.8e-3 * 1e6
let total_var = noise1.cds_var + plate_var + derivative_var
let ug_rthz = sqrt(total_var) * to_density
let c2v_ug = sqrt(noise1.cds_var) * to_density
let plate_ug = sqrt(plate_var) * to_density
let derivative_ug = sqrt(derivative_var) * to_density
let plain_uv = sqrt(noise1.plain_var) * 1e6
let cds_uv = sqrt(noise1.cds_var) * 1e6
let vm_uv = sqrt(vm_var) * 1e6
echo "ug_rthz = $&ug_rthz"
echo "c2v_ug_rthz = $&c2v_ug"
echo "plate_ug_rthz = $&plate_ug"
echo "derivative_ug_rthz = $&derivative_ug"
echo "c2v_plain_uv = $&plain_uv"
echo "c2v_cds_uv = $&cds_uv"
echo "vm_uv = $&vm_uv"
echo "alpha = $&ac1.alpha"
.endc
.end
