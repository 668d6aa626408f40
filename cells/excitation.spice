* excitation: plate multiplexer of one axis
.subckt excitation vdd vss vb vm gp gn g m vb1 vb2 gnd1 gnd2 p1 p2

* plates to the gain stage, 1.0 to 1.4 V, so transmission gates
xgate1 p1 gp g vdd vss tgate
xgate2 p2 gn g vdd vss tgate

* plates to vm, an nfet passes 0.6 V with room to spare
xmid1 p1 m vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmid2 p2 m vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* read step, plate 1 to VB and plate 2 to vss on the same edge
* The 20 kOhm resistors set both plate time constants, so the two edges match over the
* corners even though the pfet sees 1.2 V of drive against the nfet's full supply.
xstep1 p1 step1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xstep2 p2 step2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xinv1n vb1b vb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv1p vb1b vb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* wide, so that its on resistance stays small beside xstep1 at ss_cold with 1.98 V
xhigh1 step1 vb1b vb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* two inverters, so that both switches fire at the inverter threshold of their control
xbuf2n gnd2b gnd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbuf2p gnd2b gnd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xdrv2n gnd2d gnd2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdrv2p gnd2d gnd2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlow2 step2 gnd2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* plate 2 to VB, same pfet as plate 1
xinv2n vb2b vb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv2p vb2b vb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhigh2 p2 vb2b vb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* plate 1 to vss, power-down only
xlow1 p1 gnd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* charge balance for the move to vm
* The two plates come onto vm at about 1.2 V and would put 0.6 pC into the Vm buffer, which at
* ss_cold is still 1 to 2 mV off when m opens and the plates keep that as read charge. A capacitor
* of twice the plate capacitance, emptied to vss while gnd2 is on, joins vm with them and takes
* the same charge back.
* 1.06 pF at tt, two plates of 0.495 pF with their wiring and switch junctions
xbalance balance vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* an nfet passes 0 to 0.6 V
xbalance_vm balance m vm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbalance_empty balance gnd2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends excitation
