* woodamp: the whole channel, bias, shared C2V and three axes of derivative, gain stage and excitation
* Each block group has its own supply pin so that the testbench can tell their currents apart.
.subckt woodamp vdd_bias vdd_c2v vdd_gain vdd_sw vss vb pd mass xp1 xp2 yp1 yp2 zp1 zp2
+ xg xm xvb1 xvb2 xgnd2 xclamp xconn xaz
+ yg ym yvb1 yvb2 ygnd2 yclamp yconn yaz
+ zg zm zvb1 zvb2 zgnd2 zclamp zconn zaz
+ ref force gnd1 rst xmerge ymerge zmerge
+ xtrim4 xtrim3 xtrim2 xtrim1 xtrim0 ytrim4 ytrim3 ytrim2 ytrim1 ytrim0 ztrim4 ztrim3 ztrim2 ztrim1 ztrim0

* bias and the shared C2V
xbias vdd_bias vss vb pd vm vmq ib_c2v ib_gx ib_gy ib_gz bias
xc2v vdd_c2v vss mass c2v_out vmq rst ib_c2v c2v_core

* x axis
xderx vdd_sw vss c2v_out vm xclamp xconn xmerge xder_p xder_n derivative
xgainx vdd_gain vss ib_gx xder_p xder_n vb xaz ref force xout_p xout_n xtrim4 xtrim3 xtrim2 xtrim1 xtrim0 gain_stage
xexcx vdd_sw vss vb vm xout_p xout_n xg xm xvb1 xvb2 gnd1 xgnd2 xp1 xp2 excitation

* y axis
xdery vdd_sw vss c2v_out vm yclamp yconn ymerge yder_p yder_n derivative
xgainy vdd_gain vss ib_gy yder_p yder_n vb yaz ref force yout_p yout_n ytrim4 ytrim3 ytrim2 ytrim1 ytrim0 gain_stage
xexcy vdd_sw vss vb vm yout_p yout_n yg ym yvb1 yvb2 gnd1 ygnd2 yp1 yp2 excitation

* z axis
xderz vdd_sw vss c2v_out vm zclamp zconn zmerge zder_p zder_n derivative
xgainz vdd_gain vss ib_gz zder_p zder_n vb zaz ref force zout_p zout_n ztrim4 ztrim3 ztrim2 ztrim1 ztrim0 gain_stage
xexcz vdd_sw vss vb vm zout_p zout_n zg zm zvb1 zvb2 gnd1 zgnd2 zp1 zp2 excitation

* VB decoupling: the read step takes about 0.5 pC from vb, which 20 pF holds to 25 mV
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* wire load estimate
cw_c2v c2v_out vss 60f
* wire load estimate
cw_vm vm vss 80f
* wire load estimate
cw_vb vb vss 80f
* wire load estimate
cw_xp1 xp1 vss 40f
* wire load estimate
cw_xp2 xp2 vss 40f
* wire load estimate
cw_yp1 yp1 vss 40f
* wire load estimate
cw_yp2 yp2 vss 40f
* wire load estimate
cw_zp1 zp1 vss 40f
* wire load estimate
cw_zp2 zp2 vss 40f
.ends woodamp
