* c2v_core: charge-to-voltage amplifier with feedback capacitor and reset switch
.subckt c2v_core vdd vss mass out vmq rst ibias

* Every copy of ibias is the nfet unit (W 0.5, L 8) and every copy of bias_p the pfet unit
* (W 3.5, L 1), so each ratio is a count of units and holds across model bins and corners.
* Groups are written with m and the same mult, which gives the mismatch of the whole group.
* Junction areas are per finger on 0.29 um strips, a strip shared by two fingers split
* between them.

* nfet unit array, 0.26 uA a unit at tt
* Two rows of 13 sink pairs (mass and ref alternating) and one row with bias_p_sink, the
* ibias pair, nine driver_sink pairs and cascode_p_sink, with a dummy at each row end.
* two units, so a reference branch can be a single unit
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=2 mult=2 as=0.0725 ad=0.0725 ps=0.79 pd=0.79
xbias_p_sink bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.0725 ad=0.145 ps=0.79 pd=1.58
xcascode_p_sink cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.0725 ad=0.145 ps=0.79 pd=1.58
xdummy_n vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=6 mult=6 as=0.0725 ad=0.145 ps=0.79 pd=1.58

* pfet unit array, one row
* bias_p diode, cascode_n_source pair, 14 tail pairs, a dummy at each end
xbias_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 as=0.5075 ad=1.015 ps=3.79 pd=7.58
xdummy_p vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 m=2 mult=2 as=0.5075 ad=1.015 ps=3.79 pd=7.58

* cascode gate references
* weak diode, leaves 0.13 to 0.29 V across the top mirror
xcascode_p_diode cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* two units, so that the weak diode sits about 0.9 V up
xcascode_n_source cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 m=2 mult=2 as=0.5075 ad=0.5075 ps=3.79 pd=3.79
* weak diode, puts the folding nodes 35 to 60 mV above the sinks' saturation voltage
xcascode_n_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pair and tail
* 28 units, 7.2 uA at tt and 4.9 uA at ss_cold
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 m=28 mult=28 as=0.5075 ad=0.5075 ps=3.79 pd=3.79
* W 140 a side keeps gm1 above 55 uS at ss_cold, where the bias block gives 0.36 uA and the
* pair only 2.4 uA a side. Eight fingers a side in two rows, AABBBBAA over BBAAAABB, drains
* shared by two fingers of one side and sources shared across, a dummy at each row end.
xinput_mass fold_mass mass tail tail sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.5 m=8 mult=8 as=2.5375 ad=2.5375 ps=17.79 pd=17.79
xinput_ref fold_ref vmq tail tail sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.5 m=8 mult=8 as=2.5375 ad=2.5375 ps=17.79 pd=17.79
xinput_dummy tail vdd tail tail sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.5 m=4 mult=4 as=5.075 ad=2.5375 ps=35.58 pd=17.79

* folding sinks and cascodes
* 26 units each, 6.6 uA at tt, so 3.0 uA folds at tt and 2.06 uA at ss_cold. At L 8 a sink
* has 60 uS at tt, against 90 uS for a W 9 L 2 sink at 5.3 uA. At L 16 the folding nodes
* had to sit 0.28 V under the tail at ff_hot, and the open-loop gain there fell to 72 dB.
xsink_mass fold_mass ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=26 mult=26 as=0.0725 ad=0.0725 ps=0.79 pd=0.79
xsink_ref fold_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=26 mult=26 as=0.0725 ad=0.0725 ps=0.79 pd=0.79
* short, so the folding node pole stays above 10 MHz
xcascode_mass mirror cascode_n fold_mass vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode_ref stage1 cascode_n fold_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascoded top mirror
* W 7 for the folded current, keeps the mirror node above the folding node at ss_cold
xtop_mirror top_mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
xtop_out top_out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcascode_top_mirror mirror cascode_p top_mirror vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58
xcascode_top_out stage1 cascode_p top_out vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 as=2.03 ad=2.03 ps=14.58 pd=14.58

* output stage
* standard-threshold pfet, so stage1 sits near 0.55 V at ss_cold and both stacks have room
* four fingers of 7.5, sources at both ends and in the middle
xdriver_1 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 as=2.175 ad=1.0875 ps=15.58 pd=7.79
xdriver_2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 as=1.0875 ad=1.0875 ps=7.79 pd=7.79
xdriver_3 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 as=1.0875 ad=1.0875 ps=7.79 pd=7.79
xdriver_4 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 as=2.175 ad=1.0875 ps=15.58 pd=7.79
* 18 units, 3.2 uA at ss_cold, where it pulls the mass back down after the plate kicks of
* a reset phase. With 14 units (2.5 uA) the channel lost its reset at ss_cold.
xdriver_sink out ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 m=18 mult=18 as=0.0725 ad=0.0725 ps=0.79 pd=0.79

* compensation
* 1.1 pF, read GBW 6.7 MHz at ss_cold and 9.4 MHz at tt, read PM 80 deg or more
xmiller stage1 out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
* The reset loop drives the 5.3 pF mass at unity feedback, so 9.8 pF more is switched
* in while rst is high and the crossover drops to 1.5 to 2.6 MHz. The 33 kOhm in series puts
* a left-half-plane zero near the output pole.
* eight kit-size units in a 2 x 4 array
xmiller_reset stage1 comp_cap sky130_fd_pr__cap_mim_m3_1 w=24.65 l=24.65 m=8 mult=8
xnulling comp_cap comp_switch vss sky130_fd_pr__res_high_po w=0.35 l=34
* Standard nfet on purpose. At ss_cold it has 5.6 kOhm at the 0.61 V rest level and over
* 100 kOhm above 0.77 V, so the 9.8 pF drops out while a plate kick has the output far up,
* and the reset loop comes back within the phase. A low-threshold switch that stays on
* there made the channel lose its reset at ss_cold.
xcomp_switch comp_switch rst out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* feedback capacitor, 500 fF
xfeedback out mass sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset switch
* 2 kOhm at ss_cold, so its pole with the mass node stays above 10 MHz
xreset_n out rst mass vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreset_p out rst_bar mass vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrst_inv_n rst_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrst_inv_p rst_bar rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends c2v_core
