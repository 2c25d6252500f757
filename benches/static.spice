dac8 static testbench
* code 255 under the DC load, then group D1 alone (T[0] on, every other group off)
xdut vdd 0 iref outp outn
+ on on on on on on on on on on on on on on t0
+ off off off off off off off off off off off off off off tb0
+ bon bon bon bon boff boff boff boff dac8
Vdd vdd 0 dc {vdd}
Von on 0 dc {vdd}
Voff off 0 dc 0
Vt0 t0 0 dc {vdd}
Vtb0 tb0 0 dc 0
Vbon bon 0 dc {vdd}
Vboff boff 0 dc 0
Voutp outp 0 dc 1.2
Voutn outn 0 dc 1.2

* reference from an ideal source, apart from VDD
Iref 0 iref dc 10u

* a copy of one unit source of D1 at its own gate and drain, for its VDSAT
Erd rd 0 xdut.xarray.x_d1 0 1
Xcopy rd iref 0 0 sky130_fd_pr__nfet_01v8 L=3.7 W=1.8 nf=1 mult=2 m=2

.control
op
let ifs_ua = -i(voutp) * 1e6
let ioutn_ua = -i(voutn) * 1e6
let idd_ua = -i(vdd) * 1e6
let vb_v = v(iref)
let vc_v = v(xdut.vc)
let vx_v = v(xdut.xarray.x_d1)
let vdsat_v = @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
set ifs_ua = $&ifs_ua
set ioutn_ua = $&ioutn_ua
set idd_ua = $&idd_ua
set vb_v = $&vb_v
set vc_v = $&vc_v
set vx_v = $&vx_v
set vdsat_v = $&vdsat_v
echo "ifs_ua = $ifs_ua"
echo "idd_ua = $idd_ua"
echo "ioutn_ua = $ioutn_ua"
echo "vb_v = $vb_v"
echo "vc_v = $vc_v"
echo "vx_v = $vx_v"
echo "vdsat_v = $vdsat_v"

* one unary group alone, for the hand check of full scale
let vddv = v(vdd)
set vddv = $&vddv
alter von dc = 0
alter voff dc = $vddv
alter vbon dc = 0
alter vboff dc = $vddv
op
let igroup_ua = -i(voutp) * 1e6
set igroup_ua = $&igroup_ua
echo "igroup_ua = $igroup_ua"
.endc
.end
