* mirror_n hand check at tt
.lib @KIT@/libs.tech/combined/sky130.lib.spice tt
.include @NETLIST@

* low-voltage cascode: the input diode is closed from IN to VB outside the cell
Xdut in out in vc 0 0 mirror_n
Iin vdd in 10u
Vdd vdd 0 1.8
Vc vc 0 1.3
Vout out 0 1.0

.control
op
let iout_ua = -i(vout) * 1e6
print iout_ua
.endc
.end
