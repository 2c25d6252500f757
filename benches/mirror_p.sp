mirror_p ratio, compliance and output resistance
* 20 uA out of IN, VB tied to IN, VC from a bias branch, OUT at vdd - 0.8 V and swept from 0.2 V to vdd - 0.7 V
.param lo=0.2 hi={vdd-0.7} at={vdd-0.8} iexp=30u sign=1 rail={vdd}
Xdut in out in vc vdd vdd mirror_p
Vdd vdd 0 dc {vdd}
Iin in 0 dc 20u
Vout out 0 dc {at}

* bias branch: an nfet in triode, gate at vdd, which holds VC near 0.1 V above ground
Ib vdd vc dc 10u
XMR vc vdd 0 0 sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=1 m=1

.include $ROOT/benches/mirror.inc
.end
