trim: held Vctrl of the derivative and gain stage against the offset trim code

* supplies and references
vsup vsupply 0 pwl(0 0 1u {vdd})
rsup vsupply vdd 10
vsupx vsupx 0 pwl(0 0 1u {vdd})
rsupx vsupx vddx 10
vvb vbsrc 0 {vb}
rvb vbsrc vb 1k
vvm vmsrc 0 {vb/2}
rvm vmsrc vm 1k
ibias vdd ibias 0.5u
cibias ibias 0 1p

* C2V output at rest
rc2v c2v in 1k
vc2v c2v 0 {vb/2}

* trim pins, set per code below
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* sequencer stand-ins, 5 ns edges
vforce force 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0)
vaz az 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 33.7963u 0 33.8013u {vdd} 34.7223u {vdd} 34.7273u 0 67.1296u 0 67.1346u {vdd} 68.0556u {vdd} 68.0606u 0 100.4630u 0 100.4680u {vdd} 101.3889u {vdd} 101.3939u 0 133.7963u 0 133.8013u {vdd} 134.7223u {vdd} 134.7273u 0 167.1296u 0 167.1346u {vdd} 168.0556u {vdd} 168.0606u 0 200.4630u 0 200.4680u {vdd} 201.3889u {vdd} 201.3939u 0)
vclamp clamp 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 34.2593u 0 34.2643u {vdd} 35.1852u {vdd} 35.1902u 0 67.5926u 0 67.5976u {vdd} 68.5185u {vdd} 68.5235u 0 100.9259u 0 100.9309u {vdd} 101.8519u {vdd} 101.8569u 0 134.2593u 0 134.2643u {vdd} 135.1852u {vdd} 135.1902u 0 167.5926u 0 167.5976u {vdd} 168.5185u {vdd} 168.5235u 0 200.9259u 0 200.9309u {vdd} 201.8519u {vdd} 201.8569u 0)
vconn conn 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 33.3333u {vdd} 33.3383u 0 34.7222u 0 34.7272u {vdd} 38.4259u {vdd} 38.4309u 0 68.0556u 0 68.0606u {vdd} 71.7593u {vdd} 71.7643u 0 101.3889u 0 101.3939u {vdd} 105.0926u {vdd} 105.0976u 0 134.7222u 0 134.7272u {vdd} 138.4259u {vdd} 138.4309u 0 168.0556u 0 168.0606u {vdd} 171.7593u {vdd} 171.7643u 0 201.3889u 0 201.3939u {vdd} 205.0926u {vdd} 205.0976u 0)
vmerge merge 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 34.2593u {vdd} 34.2643u 0 38.8889u 0 38.8939u {vdd} 67.5926u {vdd} 67.5976u 0 72.2223u 0 72.2273u {vdd} 100.9259u {vdd} 100.9309u 0 105.5556u 0 105.5606u {vdd} 134.2593u {vdd} 134.2643u 0 138.8889u 0 138.8939u {vdd} 167.5926u {vdd} 167.5976u 0 172.2223u 0 172.2273u {vdd} 200.9259u {vdd} 200.9309u 0 205.5556u 0 205.5606u {vdd})
vref ref 0 pwl(0 0 38.8889u 0 38.8939u {vdd} 39.8148u {vdd} 39.8198u 0 50.0000u 0 50.0050u {vdd} 50.9259u {vdd} 50.9309u 0 61.1111u 0 61.1161u {vdd} 62.0370u {vdd} 62.0420u 0 72.2222u 0 72.2272u {vdd} 73.1481u {vdd} 73.1531u 0 83.3333u 0 83.3383u {vdd} 84.2593u {vdd} 84.2643u 0 94.4444u 0 94.4494u {vdd} 95.3704u {vdd} 95.3754u 0 105.5556u 0 105.5606u {vdd} 106.4815u {vdd} 106.4865u 0 116.6667u 0 116.6717u {vdd} 117.5926u {vdd} 117.5976u 0 127.7778u 0 127.7828u {vdd} 128.7037u {vdd} 128.7087u 0 138.8889u 0 138.8939u {vdd} 139.8148u {vdd} 139.8198u 0 150.0000u 0 150.0050u {vdd} 150.9259u {vdd} 150.9309u 0 161.1111u 0 161.1161u {vdd} 162.0370u {vdd} 162.0420u 0 172.2222u 0 172.2272u {vdd} 173.1481u {vdd} 173.1531u 0 183.3333u 0 183.3383u {vdd} 184.2593u {vdd} 184.2643u 0 194.4444u 0 194.4494u {vdd} 195.3704u {vdd} 195.3754u 0 205.5556u 0 205.5606u {vdd} 206.4815u {vdd} 206.4865u 0 216.6667u 0 216.6717u {vdd} 217.5926u {vdd} 217.5976u 0 227.7778u 0 227.7828u {vdd} 228.7037u {vdd} 228.7087u 0)
vplatevb platevb 0 pwl(0 0 0.0100u 0 0.0150u {vdd} 39.8148u {vdd} 39.8198u 0 67.1296u 0 67.1346u {vdd} 73.1481u {vdd} 73.1531u 0 100.4630u 0 100.4680u {vdd} 106.4815u {vdd} 106.4865u 0 133.7963u 0 133.8013u {vdd} 139.8148u {vdd} 139.8198u 0 167.1296u 0 167.1346u {vdd} 173.1481u {vdd} 173.1531u 0 200.4630u 0 200.4680u {vdd} 206.4815u {vdd} 206.4865u 0)
vplateg plateg 0 pwl(0 0 40.2778u 0 40.2828u {vdd} 66.6667u {vdd} 66.6717u 0 73.6111u 0 73.6161u {vdd} 100.0000u {vdd} 100.0050u 0 106.9444u 0 106.9494u {vdd} 133.3333u {vdd} 133.3383u 0 140.2778u 0 140.2828u {vdd} 166.6667u {vdd} 166.6717u 0 173.6111u 0 173.6161u {vdd} 200.0000u {vdd} 200.0050u 0 206.9444u 0 206.9494u {vdd} 233.3333u {vdd} 233.3383u 0)

* device under test
xder vdd 0 in vm clamp conn merge yp yn derivative
xgain vdd 0 ibias yp yn vb az ref force outp outn trim4 trim3 trim2 trim1 trim0 gain_stage

* plates, back on VB until D.t2 and on the outputs from D.t3
xgp outp plate1 plateg vddx 0 tgate wn=1 wp=2
xgn outn plate2 plateg vddx 0 tgate wn=1 wp=2
xvp plate1 vb platevb vddx 0 tgate wn=1 wp=2
xvn plate2 vb platevb vddx 0 tgate wn=1 wp=2
cplate1 plate1 0 0.8p
cplate2 plate2 0 0.8p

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
