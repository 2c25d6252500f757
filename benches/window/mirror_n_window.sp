mirror_n window of VC
* the mirror_n bench with VC from an ideal source, swept from 0.8 V to vdd
.param lo=0.7 hi=1.6 at=1.0 iexp=40u sign=-1 vlo=0.8 vhi={vdd}
Xdut in out in vc 0 0 mirror_n
Vdd vdd 0 dc {vdd}
Iin vdd in dc 10u
Vout out 0 dc {at}
Vc vc 0 dc {vlo}
.include $ROOT/benches/window/mirror_window.inc
.end
