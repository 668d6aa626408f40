* The channel's bias block as the current source of the gain-stage testbenches, so that the
* stage runs on the current of the corner (0.36 uA at ss_cold to 0.69 uA at ff_hot), not an
* ideal 0.5 uA. The other outputs carry the loads that they have in the channel.
.subckt bias_source vdd vb ib
xbias vdd 0 vb 0 vm vmq ib_c2v ib ib_gy ib_gz bias
* the C2V's bias diode and the other two gain stages' diodes
xdiode_c ib_c2v ib_c2v 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y ib_gy ib_gy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_z ib_gz ib_gz 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* excitation, derivative clamps and wire on vm
cvm_load vm 0 3p
.ends bias_source

* The same with vm as a port, for the testbenches that put one axis's own derivative and
* excitation on the Vm buffer.
.subckt bias_vm_source vdd vb ib vm
xbias vdd 0 vb 0 vm vmq ib_c2v ib ib_gy ib_gz bias
xdiode_c ib_c2v ib_c2v 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_y ib_gy ib_gy 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiode_z ib_gz ib_gz 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* the other two axes' excitation and derivatives, two thirds of the load above
cvm_load vm 0 2p
* wire load estimate
cw_vm vm 0 80f
.ends bias_vm_source
