mirror_p window of VC
* the mirror_p bench with VC from an ideal source, swept from 0.5 V below ground to 0.8 V
.param lo=0.2 hi={vdd-0.7} at={vdd-0.8} iexp=30u sign=1 vlo=-0.5 vhi=0.8
Xdut in out in vc vdd vdd mirror_p
Vdd vdd 0 dc {vdd}
Iin in 0 dc 20u
Vout out 0 dc {at}
Vc vc 0 dc {vlo}
.include $ROOT/benches/window/mirror_window.inc
.end
