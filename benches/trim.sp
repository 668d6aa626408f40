trim: held Vctrl of the derivative and gain stage against the offset trim code

* supplies and references
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 10
vsupx vsupx 0 pwl(0 0 1u {vdd})
rsupx vsupx vddx 10
vvb vbsrc 0 {vb}
rvb vbsrc vb 1k
* VB decoupling of the top level
xcvb vb 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* wire load estimate
cw_vb vb 0 80f

* the stage's current and vm from the channel's bias block, on its own branch of the supply
.include "benches/bias_source.spice"
vsenseb vdd vddb 0
xsrc vddb vb ibsrc vm bias_vm_source
vib ibsrc ibias 0

* trim pins, set per code below
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* C2V output at rest and sequencer stand-ins, written by tools/block_controls.py
.include "benches/controls/trim.spice"

* device under test
xder vdd 0 in vm clamp conn merge yp yn derivative
xgain vdd 0 ibias yp yn vb az ref force outp outn trim4 trim3 trim2 trim1 trim0 gain_stage

* excitation with the transducer's plates at rest on a mass node
xexc vddx 0 vb vm outp outn g m vb1 vb2 gnd1 gnd2 plate1 plate2 excitation
cplate1 plate1 mass 0.495p
cplate2 plate2 mass 0.495p
* wire load estimate
cw_plate1 plate1 0 40f
* wire load estimate
cw_plate2 plate2 0 40f
* pad and bond capacitance on the mass
cpad mass 0 2p
* The C2V's reset switch joins its output stand-in to the mass. Outside rst the mass floats,
* where the channel's C2V holds it at virtual ground.
xreset in mass rst vddx 0 tgate wn=2 wp=4

* Offsets of a few mV move by about as much as one LSB with the default tolerance.
.options reltol=1e-4

.save v(outp) v(outn) v(vdd)
.control
* Vctrl held at the end of the third period after release, as kd_tran's vctrl_mv. The trim
* charge moves when the trim gates fall after autozero, so a code that acted during autozero
* would be stored with the offset and leave Vctrl where code 10000 puts it.
tran 10n 128u
let diff = v(outp) - v(outn)
meas tran d00000 find diff at=127.7278u
set s00000 = $&d00000
let supply = v(vdd)[length(v(vdd)) - 1]
set supply = $&supply

alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
alter vt0 dc = $supply
tran 10n 128u
let diff = v(outp) - v(outn)
meas tran d01111 find diff at=127.7278u
set s01111 = $&d01111

alter vt4 dc = $supply
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
tran 10n 128u
let diff = v(outp) - v(outn)
meas tran d10000 find diff at=127.7278u
set s10000 = $&d10000

alter vt0 dc = $supply
tran 10n 128u
let diff = v(outp) - v(outn)
meas tran d10001 find diff at=127.7278u
set s10001 = $&d10001

alter vt3 dc = $supply
alter vt2 dc = $supply
alter vt1 dc = $supply
tran 10n 128u
let diff = v(outp) - v(outn)
meas tran d11111 find diff at=127.7278u
set s11111 = $&d11111

let v00000 = $s00000/2*1000
let v01111 = $s01111/2*1000
let v10000 = $s10000/2*1000
let v10001 = $s10001/2*1000
let v11111 = $s11111/2*1000

* code 00000 raises Vctrl and 11111 lowers it
let up_mv = v00000 - v10000
let down_mv = v10000 - v11111
let lsb_mv = (v01111 - v10001)/2
let monotonic = 0
if v00000 > v01111
  if v01111 > v10000
    if v10000 > v10001
      if v10001 > v11111
        let monotonic = 1
      end
    end
  end
end
echo "vctrl_00000_mv = $&v00000"
echo "vctrl_01111_mv = $&v01111"
echo "vctrl_10000_mv = $&v10000"
echo "vctrl_10001_mv = $&v10001"
echo "vctrl_11111_mv = $&v11111"
echo "up_mv = $&up_mv"
echo "down_mv = $&down_mv"
echo "lsb_mv = $&lsb_mv"
echo "monotonic = $&monotonic"
.endc
.end
