* bias: beta-multiplier current reference, filtered gain-stage copies, Vm buffer and quiet vmq
.subckt bias vdd vss vb pd vm vmq ib_c2v ib_gx ib_gy ib_gz

* pd inverter, minimum size
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reference core, 0.25 uA a branch
* W/L of 2 and 8 keep the pair in weak inversion, K = 4
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* about 150 kOhm, sets I = n Vt ln(K) / R
xrref ns vss vss sky130_fd_pr__res_high_po w=0.35 l=156
* L = 4 so that the outputs track the core over 1 V of drain swing
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* wire load estimate
cvp vp vss 20f
* wire load estimate
cvn vn vss 10f

* start-up
* kill starts low after power-up or pd, and st then drives current from vp into vn until the
* kill mirror has charged xck. The circuit then draws no current, so it arms only at those two events.
xsa sa pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsb st kill sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* weak, it only holds st low once xsb is off
xsd st vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* source on vn, so it turns off by itself once vn rises
xsi vp st vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* a quarter of a branch, charges kill in a few microseconds
xsk kill vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
xck kill vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* power-down clamps
xpvp vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpvn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpst st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpkl kill pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpvm vm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* L 2, because the 0.15 um clamp leaked about 1 nA into vpf at ff_hot, 14 mV across the filter
xpvf vpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppr pre pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* current outputs, 0.5 uA, twice a core branch
xo1 ib_c2v vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo2 ib_gx vpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo3 ib_gy vpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo4 ib_gz vpf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* gain-stage copy filter
* The gain stages' tail current follows vpf, so the core's noise would reach the held plates as
* common mode. 10 MOhm and 5 pF put the pole near 3 kHz, far below the read band.
xrs vp preb vr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Resistor over an n-well on vdd and bottom plate on vdd, so that vpf rides the supply with the
* core during a slow ramp. With the resistor over the substrate vpf lagged vp by 3.3 mV at ss_cold.
xrf vr vpf vdd sky130_fd_pr__res_high_po w=0.35 l=10000
xcf vpf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* filter precharge
* Through 10 MOhm the core alone would take hundreds of microseconds to pull 5 pF down from
* vdd, and the resistor's current pushed the core into its dead state at ss_cold. So xrs keeps
* the resistor open while pre is high, and a copy of branch 2 at four times its current drives
* vpf. Its devices see the same gate, source and drain voltages as xn2 and xp2, so vpf lands on vp.
* Four devices of each size rather than wider ones, because the kit bins its models by width.
xfd1 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfd2 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfd3 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfd4 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* low-Vt cascode on the enable, so that the copy keeps its current until pre is well below the
* level where xfw opens
xfe rd pre fd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfs1 fd vn fns1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfs2 fd vn fns2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfs3 fd vn fns3 vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfs4 fd vn fns4 vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xfr1 fns1 vss vss sky130_fd_pr__res_high_po w=0.35 l=156
xfr2 fns2 vss vss sky130_fd_pr__res_high_po w=0.35 l=156
xfr3 fns3 vss vss sky130_fd_pr__res_high_po w=0.35 l=156
xfr4 fns4 vss vss sky130_fd_pr__res_high_po w=0.35 l=156
* As pre falls, xfw opens first while the copy is still balanced, then xrs closes and last the
* copy stops. In the end the gate sits at vss, below both terminals, so xfw leaks next to nothing
* into the filter.
xfw vpf pre rd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* precharge timer
* pre starts at vdd on its capacitor to vdd and falls only after kill has ended the start-up
* pulse, since the core sits at the wrong current while st is high.
* 1/38 of a core branch
xtm pre vn tm vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtk tm kill vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* about 1 pF, so xrs closes 59 us (ff_hot) to 117 us (ss_cold) after st falls, long after vpf
* has landed
xct pre vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* long devices, to keep the current small while pre passes slowly through the threshold
xtip preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtin preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* VB/2 divider, its own resistance and cvmq make the vmq filter
* n-well on vb, so that VB ahead of vdd forward-biases no junction
* four W 10 units for the divider's 1.84 uA, which keeps its drop near the 0.14 mV of one unit
* at 0.46 uA (at W = 2 and 0.46 uA its on resistance put vmq 0.7 mV low)
xdsw vbs pd vb vb sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 325 kOhm each, 1.84 uA from VB and 163 kOhm behind cvmq; W 2.4 keeps the 5800 um2 a resistor
* that holds the ratio to 0.11 mV sigma at vmq
xrtop vbs vmq vss sky130_fd_pr__res_high_po w=2.4 l=2427.5
xrbot vmq vss vss sky130_fd_pr__res_high_po w=2.4 l=2427.5
* 24 pF, four 6 pF units: 3.6 us with the divider, as the start-up time allows, and a quarter of
* the voltage that a read's kick leaves on vmq, and of the kT/C, of one unit behind 650 kOhm
* (doc/notes/c2v-settle-final.md)
xcvmq vmq vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 m=4

* Vm buffer, 0.5 uA tail and 0.5 uA output
xbt tail vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* low-Vt pair in weak inversion, leaves the tail 0.3 V at ss_cold and 1.62 V
* vm drives the diode side, so x rises and the sink turns on when vm is high
xb1 dd vm tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb2 x vmq tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb3 dd dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xb4 x dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 2 MOhm limits the gain at x, so that its pole stays above the loop crossover
xrx x dd vss sky130_fd_pr__res_high_po w=0.35 l=2200
* sink, twice xb3, it pulls hard when the plates kick vm up
xb6 vm x vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* class-A source, it sets how fast vm first charges
xb7 vm vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 6 pF decoupling, the plate kick is about 75 mV and back within 1 mV in two ticks
xcvm vm vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends bias
