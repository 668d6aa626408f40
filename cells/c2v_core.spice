* c2v_core: charge-to-voltage amplifier with feedback capacitor and reset switch
.subckt c2v_core vdd vss mass out vmq rst ibias

* bias mirror
* 0.5 uA in from the bias block
xbias_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.5 uA, copy of the diode
xbias_p_sink bias_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* w of 7 keeps it in the tail's model bin
xbias_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 as=2.03 ad=2.03 ps=14.58 pd=14.58

* cascode gate references
* 0.28 uA
xcascode_p_sink cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* weak diode, leaves 0.2 to 0.3 V across the top mirror
xcascode_p_diode cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 0.18 uA
xcascode_n_source cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 as=2.03 ad=2.03 ps=14.58 pd=14.58
* weak diode, leaves 0.1 V or more across the folding sinks at ss_cold
xcascode_n_diode cascode_n cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pair and tail
* 7.2 uA at tt
xtail tail bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=112 l=1 as=32.48 ad=32.48 ps=224.58 pd=224.58
* W 140 keeps gm1 above 55 uS at ss_cold, where the bias block gives 0.36 uA and the pair
* only 2.4 uA a side. Its gate capacitance is still small beside the 5.3 pF mass node.
xinput_mass fold_mass mass tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 as=40.6 ad=40.6 ps=280.58 pd=280.58
xinput_ref fold_ref vmq tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 as=40.6 ad=40.6 ps=280.58 pd=280.58

* folding sinks and cascodes
* 5.3 uA each, so 1.8 uA folds at tt and 0.8 uA at ff_hot
xsink_mass fold_mass ibias vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 as=2.61 ad=2.61 ps=18.58 pd=18.58
xsink_ref fold_ref ibias vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 as=2.61 ad=2.61 ps=18.58 pd=18.58
* short, so the folding node pole stays above 10 MHz
xcascode_mass mirror cascode_n fold_mass vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode_ref stage1 cascode_n fold_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascoded top mirror
* wide enough to keep the mirror node above the folding node at ss_cold
xtop_mirror top_mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtop_out top_out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode_top_mirror mirror cascode_p top_mirror vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcascode_top_out stage1 cascode_p top_out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output stage
* standard-threshold pfet, so stage1 sits near 0.5 V at ss_cold and both stacks have room
xdriver out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
* 3.6 uA, sized for the read load
xdriver_sink out ibias vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=2 as=1.682 ad=1.682 ps=12.18 pd=12.18

* compensation
* 1.1 pF, read GBW 5.7 MHz at ss_cold and 9 MHz at tt, read PM 80 deg or more
xmiller stage1 out sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5
* The reset loop drives the 5.3 pF mass at unity feedback, so 9.8 pF more is switched
* in while rst is high and the crossover drops to about 1 MHz. The 33 kOhm in series puts
* a left-half-plane zero near the output pole.
xmiller_reset stage1 comp_cap sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xnulling comp_cap comp_switch vss sky130_fd_pr__res_high_po w=0.35 l=34
* single nfet is enough on the out side, which stays near 0.6 V
xcomp_switch comp_switch rst out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* feedback capacitor, 500 fF
xfeedback out mass sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset switch
* 2 kOhm at ss_cold, so its pole with the mass node stays above 10 MHz
xreset_n out rst mass vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreset_p out rst_bar mass vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrst_inv_n rst_bar rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrst_inv_p rst_bar rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* wire load estimate
cwire_stage1 stage1 vss 10f
* wire load estimate
cwire_out out vss 10f
.ends c2v_core
