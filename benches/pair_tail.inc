* Tail current, headroom and common-node capacitance of a steering cell

* count unit sources under X, mirrored from one unit source under a unit cascode
* whose drain is VB, as the dac8 reference cells are, and VC one unit cascode VGS
* above vx, so that both drains sit near vx at every corner
.subckt tail_group vdd x vc
Iref vdd vb dc {iunit}
XMRC vb vc xref 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 mult=2 m=2
XMR xref vb 0 0 sky130_fd_pr__nfet_01v8 L=6 W=0.5 nf=1 mult=2 m=2
XMS x vb 0 0 sky130_fd_pr__nfet_01v8 L=6 W=0.5 nf=1 mult={2*count} m={2*count}
Ic vdd vc dc {iunit}
XMC vc vc xr 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 mult=2 m=2
Vxr xr 0 dc {vx}
.ends

* hold X and VC still in the AC run, and inject a test current into the common node
Cx x 0 1
Cvc vc 0 1
Ics 0 xdut.cs dc 0 ac 0

* a copy of the tail at the tail's own terminal voltages, for its VDSAT
Erd rd 0 xdut.cs 0 1
Erg rg 0 vc 0 1
Ers rs 0 x 0 1
Xcopy rd rg rs 0 sky130_fd_pr__nfet_01v8 L={tl} W={tw} nf=1 mult={tnf} m={tnf}

.csparam lo={lo}
.csparam hi={hi}

.control
* tail current at the top of OUT's range
alter voutp dc = $&hi
op
let itail_hi_ua = -(i(voutp) + i(voutn)) * 1e6
set itail_hi_ua = $&itail_hi_ua

* tail current and headroom at the bottom
alter voutp dc = $&lo
op
let itail_lo_ua = -(i(voutp) + i(voutn)) * 1e6
let itail_change_pct = 100 * ($itail_hi_ua - itail_lo_ua) / $itail_hi_ua
let vds_switch_mv = 1000 * (v(outp) - v(xdut.cs))
let vx_v = v(x)
let vds_tail_v = v(xdut.cs) - v(x)
let vdsat_tail_v = @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
set itail_lo_ua = $&itail_lo_ua
set itail_change_pct = $&itail_change_pct
set vds_switch_mv = $&vds_switch_mv
set vx_v = $&vx_v
set vds_tail_v = $&vds_tail_v
set vdsat_tail_v = $&vdsat_tail_v
echo "itail_lo_ua = $itail_lo_ua"
echo "itail_hi_ua = $itail_hi_ua"
echo "itail_change_pct = $itail_change_pct"
echo "vds_switch_mv = $vds_switch_mv"
echo "vx_v = $vx_v"
echo "vds_tail_v = $vds_tail_v"
echo "vdsat_tail_v = $vdsat_tail_v"

* capacitance of the common node from 1 A injected at 1 MHz, as Im(I / V) / (2 pi f)
alter ics acmag = 1
ac lin 1 1meg 1meg
let c = imag(1 / v(xdut.cs)) / (2 * pi * 1e6) * 1e15
set c_cs_ff = $&c
echo "c_cs_ff = $c_cs_ff"
.endc
