v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Steering cell testbench: GA at vdd and GB at 0 turn switch A on, OUTP on DA from lo to hi,
OUTN on DB at outn, the tail's source on X over count unit sources, GT on VC one unit cascode VGS above vx} -420 -260 0 0 0.3 0.3 {}
C {CACE\{DUT_name\}.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=ga}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=gb}
C {lab_pin.sym} -80 40 0 0 {name=p3 lab=vc}
C {lab_pin.sym} 80 0 0 1 {name=p4 lab=outp}
C {lab_pin.sym} 80 20 0 1 {name=p5 lab=outn}
C {lab_pin.sym} 80 40 0 1 {name=p6 lab=x}
C {lab_pin.sym} 80 60 0 1 {name=p7 lab=0}
C {vsource.sym} -480 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -480 -30 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} -480 30 0 0 {name=p9 lab=0}
C {vsource.sym} -400 0 0 0 {name=Voutp value="dc \{lo\}"}
C {lab_pin.sym} -400 -30 0 0 {name=p10 lab=outp}
C {lab_pin.sym} -400 30 0 0 {name=p11 lab=0}
C {vsource.sym} -320 0 0 0 {name=Voutn value="dc \{outn\}"}
C {lab_pin.sym} -320 -30 0 0 {name=p12 lab=outn}
C {lab_pin.sym} -320 30 0 0 {name=p13 lab=0}
C {vsource.sym} -240 0 0 0 {name=Vga value="dc \{vdd\}"}
C {lab_pin.sym} -240 -30 0 0 {name=p14 lab=ga}
C {lab_pin.sym} -240 30 0 0 {name=p15 lab=0}
C {vsource.sym} -160 0 0 0 {name=Vgb value="dc 0"}
C {lab_pin.sym} -160 -30 0 0 {name=p16 lab=gb}
C {lab_pin.sym} -160 30 0 0 {name=p17 lab=0}
C {code_shown.sym} -420 100 0 0 {name=bench only_toplevel=false value="
.param count=CACE\{count\} iunit=CACE\{iunit\} vx=CACE\{vx\} outn=CACE\{outn\}
.param lo=CACE\{lo\} hi=CACE\{hi\} tw=CACE\{tw\} tl=CACE\{tl\} tnf=CACE\{tnf\}
Xgroup vdd x vc tail_group
.include CACE\{root\}/benches/pair_tail.inc
"}
C {code_shown.sym} 40 100 0 0 {name=cace only_toplevel=false value="
* begin cace
.include CACE\{root\}/build/datasheets/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.control
echo $itail_lo_ua $itail_hi_ua $itail_change_pct $vds_switch_mv $vx_v $vds_tail_v $vdsat_tail_v $c_cs_ff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
* end cace
"}
