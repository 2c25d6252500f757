* Bias branches that set VC of the mirrors, one for each cell
*
* Each is fed with 10 uA from an ideal source and holds VC against ground.

* bias branch of mirror_n: a copy of two cascode units as a diode over a wide diode
* in weak inversion, which holds the sources' drains about 0.5 V above ground
.subckt mirror_n_bias vdd vc
Ib vdd vc dc 10u
XMC vc vc y 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
XMD y y 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=8 m=8
.ends

* bias branch of mirror_n_tap: the same with a copy of one of its wide cascode units
.subckt mirror_n_tap_bias vdd vc
Ib vdd vc dc 10u
XMC vc vc y 0 sky130_fd_pr__nfet_01v8 L=0.5 W=18 nf=1 mult=2 m=2
XMD y y 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=8 m=8
.ends

* bias branch of mirror_p: an nfet in triode, gate at vdd, which holds VC near 0.1 V
.subckt mirror_p_bias vdd vc
Ib vdd vc dc 10u
XMR vc vdd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1
.ends
