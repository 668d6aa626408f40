* derivative: passive double-sampling difference, signal and dummy halves
.subckt derivative vdd vss in vm clamp conn outp outn

* signal half
* 1 pF against the 1 pF gain-stage input gives alpha near 0.5
xcs in xsig sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* nfet switches suffice because every switched node sits near vm (0.6 V)
* W 1 keeps the clamp RC near 50 ns at ss_cold with 2 pF on the node
xclamps xsig clamp vm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xconns xsig conn outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* dummy half, same devices, so the switch charge cancels in outp - outn
xcd vm xdum sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xclampd xdum clamp vm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xconnd xdum conn outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* wire load estimate
cwxs xsig vss 10f
* wire load estimate
cwxd xdum vss 10f
.ends derivative
