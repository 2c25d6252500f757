dac8 one unary group over its sources
* the group's steering cell and 16 unit sources, mirrored from the reference cells
* under the reference cascode, with VC from the bias's diode, OUTP swept
.include $ROOT/views/dac8/dac8_steer16.spice
.include $ROOT/views/dac8/dac8_refcas.spice
Vdd vdd 0 dc {vdd}
Voutp outp 0 dc 1.2
Voutn outn 0 dc 1.2
Iref 0 vb dc 10u
XR xr vb 0 0 sky130_fd_pr__nfet_01v8 L=3.7 W=1.8 nf=1 mult=20 m=20
Xrc vb vb vc vc xr 0 dac8_refcas
Ivc vdd vc dc 1u
XD vc vc 0 0 sky130_fd_pr__nfet_01v8 L=18 W=0.42 nf=1 mult=2 m=2
XU x vb 0 0 sky130_fd_pr__nfet_01v8 L=3.7 W=1.8 nf=1 mult=32 m=32
Xs outp outn vdd 0 vc x 0 dac8_steer16
.control
op
let igroup_ua = -i(voutp) * 1e6
set igroup_ua = $&igroup_ua
dc voutp 0.7 1.6 0.05
let iout = -i(voutp)
let spread_na = (vecmax(iout) - vecmin(iout)) * 1e9
set spread_na = $&spread_na
echo "igroup_ua = $igroup_ua"
echo "spread_na = $spread_na"
.endc
.end
