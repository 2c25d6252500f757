mirror_n ratio, compliance and output resistance
* 10 uA into IN, VB tied to IN, VC from a bias branch, OUT at 1.0 V and swept from 0.7 V to 1.6 V
.param lo=0.7 hi=1.6 at=1.0 iexp=40u sign=-1 rail=0
Xdut in out in vc 0 0 mirror_n
Vdd vdd 0 dc {vdd}
Iin vdd in dc 10u
Vout out 0 dc {at}

* bias branch: a copy of two cascode units as a diode over a wide diode in weak
* inversion, which holds the sources' drains about 0.5 V above ground
Ib vdd vc dc 10u
XMC vc vc y 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 mult=4 m=4
XMD y y 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=8 m=8

.include $ROOT/benches/mirror.inc
.end
