Transducer check at rest: displacement and capacitance per g
.model accel mems
* at rest, and under a steady 1 g on x
nrest mass xp1 xp2 yp1 yp2 zp1 zp2 0 0 0 dx0 dy0 dz0 accel
none mass up1 up2 yp1 yp2 zp1 zp2 ag 0 0 dx1 dy1 dz1 accel
vmass mass 0 0
vx1 xp1 0 dc 0 ac 1
vx2 xp2 0 dc 0
vu1 up1 0 dc 0 ac 1
vu2 up2 0 dc 0
vy1 yp1 0 0
vy2 yp2 0 0
vz1 zp1 0 0
vz2 zp2 0 0
vg ag 0 1
.control
op
let x_nm_per_g = v(dx1) - v(dx0)
print x_nm_per_g
ac lin 1 100 100
let c0_ff = abs(i(vx1)) / (2 * pi * 100) * 1e15
let dc_ff_per_g = (abs(i(vu1)) - abs(i(vx1))) / (2 * pi * 100) * 1e15
print c0_ff dc_ff_per_g
.endc
.end
