* derivative: double sampling onto a hold on vm, and a memory merged with the gain-stage input
.subckt derivative vdd vss in vm clamp conn merge outp outn

* signal half
* Cs 1.2 pF and CH 2 pF give a = 0.37 and put 0.75 pF on the C2V in its read. CH is four times
* the gain stage's 0.5 pF input, so only a fifth of each period's difference carries into the
* next; with CH of 1 pF the third that carried cost a third of the damping.
xcs in xsig sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
* CH has its bottom plate on vm, so emptying it into the clamped node moves no charge onto vm
xch hsig vm sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
* W 2 empties both capacitors within the clamp ticks at ss_cold
xclamps xsig clamp vm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The hold swings up to 0.25 V above vm in overload, where a regular nfet with 1.62 V on its
* gate at -40 C left H 6.7 mV short of X at R.t11, so samp and merge are lvt.
xsamps xsig conn hsig vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum width, because its charge at the split stays on the gain-stage input
xmerges hsig merge outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dummy half, same devices, so the switch charge cancels in outp - outn
xcd vm xdum sky130_fd_pr__cap_mim_m3_1 w=24.33 l=24.33
xchd hdum vm sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xclampd xdum clamp vm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsampd xdum conn hdum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmerged hdum merge outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wire load estimate
cwxs xsig vss 10f
* wire load estimate
cwxd xdum vss 10f
* wire load estimate
cwhs hsig vss 10f
* wire load estimate
cwhd hdum vss 10f
.ends derivative
