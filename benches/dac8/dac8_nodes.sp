dac8_array node capacitance testbench
* code 255, with every T and B at vdd and every TB and BB at 0
xdut 0 vb vc vb outp outn
+ on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on on on on 0 0 0 0 dac8_array
Vdd vdd 0 dc {vdd}
Von on 0 dc {vdd}

* outputs at the DC load
Voutp outp 0 dc 1.2
Voutn outn 0 dc 1.2

* reference into REF, which is tied to VB
Iref vdd vb dc 10u

* cascode bias from the bias block's diode, two halves of W 0.42 um at L 18 um
Ivc vdd vc dc 1u
Xvc vc vc 0 0 sky130_fd_pr__nfet_01v8 L=18 W=0.42 nf=1 mult=2 m=2

.include $ROOT/benches/dac8/dac8_nodes.inc
.end
