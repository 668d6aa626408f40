* gain_stage: fully differential derivative-gain stage with autozero and switched-capacitor CMFB
* The core is split at the OTA inputs and at the CMFB control node so that gain_ac can break each loop.
.subckt gain_stage_core vdd vss ibias inp inn vb az ref force outp outn trim4 trim3 trim2 trim1 trim0
+ gate1 gate2 sum1 sum2 cmgate cmc cmref

* bias mirror
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1.7 uA tail
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3.1 l=2 as=0.899 ad=0.899 ps=6.78 pd=6.78
* unit width at double length, 0.25 uA
xrepn cmref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Same width as a load and scaled in length, because narrow pfets carry far more current per W/L.
* L 5.1 puts cmref on the load gate at 0.26 against 0.75 uA.
xrepp cmref cmref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5.1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascode bias
* The diode sits on the tail, so casb tracks VB and the input pair keeps its Vds at every corner.
* 0.2 uA, taken out of the tail
xcasi casb cmref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* weak diode, L 16 so that it sits about 0.2 V above a cascode Vgs and the input pair keeps
* its Vds at ss and 85 C
xcasd casb casb tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* input pair and cascodes
* weak inversion, gm near 17 uS at 0.75 uA
xin1 d1 gate1 tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xin2 d2 gate2 tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcas1 outn casb d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcas2 outp casb d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* loads
* long, so gds stays low with 0.22 V across at 1.4 V out and 1.62 V
xload1 outn cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xload2 outp cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input and feedback capacitors
* 0.5 pF against the derivative's 2 pF hold, so that 4/5 of each new sample reaches the memory
xc1 sum1 inp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2 sum2 inn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* about 17 fF, set in kd_tran for kd = 4 with the two dividers, finite gain and the parasitics
xcf1 sum1 outn sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86
xcf2 sum2 outp sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86

* autozero
* lvt pfets, because a regular pfet has under 0.2 V of overdrive at 1.2 V and ss_cold
* L 1, because at ff, 85 C and 1.62 V the off gate is only 0.3 V above the outputs, and the
* 0.35 um device leaked about 20 pA across Cf, taking a quarter of the held Vctrl in one period.
xaz1 sum1 nazf outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xaz2 sum2 nazf outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* nfet halves, because an output clipped near ground left the pfet without overdrive, and at
* ss_cold the summing node was still 2.4 mV off when the memory split one tick later
xaz1n sum1 azf outn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xaz2n sum2 azf outp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* autozero also closes during force
xnorp1 norm az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnorp2 nazf force norm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnorn1 nazf az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnorn2 nazf force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* force
xfinvp forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xfinvn forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xforce1 outn forceb vb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xforce2 outp forceb vb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* the control node sits near 0.7 V, so an nfet passes it
xforcecm cmc force cmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output limit
* Diode-connected lvt pfets across the outputs conduct once they differ by about |Vt|, which
* keeps the clipped output off its rail, so the CMFB holds the common mode in overload. The
* memory no longer depends on the summing node, so a clipped period only limits its own Vctrl.
xlim1 outn outn outp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xlim2 outp outp outn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58

* CMFB sense capacitors
* 20 fF each, small because every fF on the outputs slows the amplify phase
xcs1 outn cmc sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xcs2 outp cmc sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

* CMFB refresh capacitors, charged to VB and cmref outside ref
* 150 fF keeps the switch charge error of the stored level to a few mV. They reach the outputs
* only in reset phases, where the plates dominate the load anyway.
xcr1 ref1t ref1b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcr2 ref2t ref2b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrefinvp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xrefinvn refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Minimum regular pfets on the top plates, because lvt ones carry five times the channel charge
* and ref leaves eight ticks to settle even at ss_cold.
xr1out ref1t refb outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr1vb ref1t ref vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr1cmc ref1b ref cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr1ref ref1b refb cmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr2out ref2t refb outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr2vb ref2t ref vb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr2cmc ref2b ref cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xr2ref ref2b refb cmref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Dummy on the control node, driven the other way. Without it the two ref switches leave about
* 0.6 fC on cmc at each edge, which the CM loop turns into 15 mV at the outputs.
xrefdum cmc refb cmc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* offset trim
* During autozero a set bit charges its gate node from VB through two lvt nfets (az and the
* bit), so the gate stops at VB or below and the device never conducts into the autozero loop.
* After release a slow nfet drops the gate to 0, and the gate-drain overlap moves the charge
* onto the summing node once the offset is already stored. Bits 3 to 0 add 8, 4, 2 and 1 units
* on sum1 (bit 0 is the difference of 0.756 um on sum1 and 0.504 um on sum2). When bit 4 is
* clear, the sign element adds 16 units on sum2, built as a copy of bits 3 to 0 plus bit-0
* pairs, so that the 01111 to 10000 step compares like devices. Mid-code 10000 moves no trim
* charge at all.
xazfp azf nazf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xazfn azf nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrinvp trim4b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtrinvn trim4b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtraz0 vb azf trp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrset0 trp0 trim0 trg0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrclr0 trg0 nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtraz1 vb azf trp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrset1 trp1 trim1 trg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrclr1 trg1 nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtraz2 vb azf trp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrset2 trp2 trim2 trg2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrclr2 trg2 nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtraz3 vb azf trp3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrset3 trp3 trim3 trg3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtrclr3 trg3 nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* six times wider for the sign element's gate load
xtraz4 vb azf trp4 vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xtrset4 trp4 trim4b trg4 vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xtrclr4 trg4 nazf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtc0 sum1 trg0 vb vss sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 as=0.2192 ad=0.2192 ps=2.092 pd=2.092
xtc1 sum1 trg1 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588
xtc2 sum1 trg2 vb vss sky130_fd_pr__nfet_01v8 w=1.008 l=0.15 as=0.2923 ad=0.2923 ps=2.596 pd=2.596
xtc3 sum1 trg3 vb vss sky130_fd_pr__nfet_01v8 w=2.016 l=0.15 as=0.5846 ad=0.5846 ps=4.612 pd=4.612
xtc0n sum2 trg0 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588
* sign element, a copy of bits 3 to 0 on the other node plus two bit-0 pairs
* The copy with one pair came out about one unit short at every corner.
xtc4s3 sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=2.016 l=0.15 as=0.5846 ad=0.5846 ps=4.612 pd=4.612
xtc4s2 sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=1.008 l=0.15 as=0.2923 ad=0.2923 ps=2.596 pd=2.596
xtc4s1 sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588
xtc4s0 sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 as=0.2192 ad=0.2192 ps=2.092 pd=2.092
xtc4s0n sum1 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588
xtc4u sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 as=0.2192 ad=0.2192 ps=2.092 pd=2.092
xtc4v sum2 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.756 l=0.15 as=0.2192 ad=0.2192 ps=2.092 pd=2.092
xtc4un sum1 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588
xtc4vn sum1 trg4 vb vss sky130_fd_pr__nfet_01v8 w=0.504 l=0.15 as=0.1462 ad=0.1462 ps=1.588 pd=1.588

* wire load estimate
cwsum1 sum1 vss 10f
* wire load estimate
cwsum2 sum2 vss 10f
* wire load estimate
cwcmc cmc vss 5f
.ends gain_stage_core

.subckt gain_stage vdd vss ibias inp inn vb az ref force outp outn trim4 trim3 trim2 trim1 trim0
xcore vdd vss ibias inp inn vb az ref force outp outn trim4 trim3 trim2 trim1 trim0
+ sum1 sum2 sum1 sum2 cmc cmc cmref gain_stage_core
.ends gain_stage
