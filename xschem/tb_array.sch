v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Array testbench: every drain and REF held at vd, VC at vcas, VB set where the cells carry iunit each} -420 -260 0 0 0.3 0.3 {}
C {CACE\{DUT_name\}.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=d1}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=d2}
C {lab_pin.sym} -80 40 0 0 {name=p3 lab=d3}
C {lab_pin.sym} -80 60 0 0 {name=p4 lab=d4}
C {lab_pin.sym} -80 80 0 0 {name=p5 lab=d5}
C {lab_pin.sym} 80 0 0 1 {name=p6 lab=vb}
C {lab_pin.sym} 80 20 0 1 {name=p7 lab=vc}
C {lab_pin.sym} 80 40 0 1 {name=p8 lab=0}
C {lab_pin.sym} 80 60 0 1 {name=p9 lab=ref}
C {vsource.sym} -600 0 0 0 {name=Vd1 value="dc \{vd\}"}
C {lab_pin.sym} -600 -30 0 0 {name=sVd1 lab=d1}
C {lab_pin.sym} -600 30 0 0 {name=gVd1 lab=0}
C {vsource.sym} -540 0 0 0 {name=Vd2 value="dc \{vd\}"}
C {lab_pin.sym} -540 -30 0 0 {name=sVd2 lab=d2}
C {lab_pin.sym} -540 30 0 0 {name=gVd2 lab=0}
C {vsource.sym} -480 0 0 0 {name=Vd3 value="dc \{vd\}"}
C {lab_pin.sym} -480 -30 0 0 {name=sVd3 lab=d3}
C {lab_pin.sym} -480 30 0 0 {name=gVd3 lab=0}
C {vsource.sym} -420 0 0 0 {name=Vd4 value="dc \{vd\}"}
C {lab_pin.sym} -420 -30 0 0 {name=sVd4 lab=d4}
C {lab_pin.sym} -420 30 0 0 {name=gVd4 lab=0}
C {vsource.sym} -360 0 0 0 {name=Vd5 value="dc \{vd\}"}
C {lab_pin.sym} -360 -30 0 0 {name=sVd5 lab=d5}
C {lab_pin.sym} -360 30 0 0 {name=gVd5 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vref value="dc \{vd\}"}
C {lab_pin.sym} -300 -30 0 0 {name=sVref lab=ref}
C {lab_pin.sym} -300 30 0 0 {name=gVref lab=0}
C {vsource.sym} -240 0 0 0 {name=Vc value="dc \{vcas\}"}
C {lab_pin.sym} -240 -30 0 0 {name=sVc lab=vc}
C {lab_pin.sym} -240 30 0 0 {name=gVc lab=0}
C {vsource.sym} -180 0 0 0 {name=Vb value="dc 0"}
C {lab_pin.sym} -180 -30 0 0 {name=sVb lab=vb}
C {lab_pin.sym} -180 30 0 0 {name=gVb lab=0}
C {code_shown.sym} -420 200 0 0 {name=bench only_toplevel=false value="
.param vd=CACE\{vd\} vcas=CACE\{vcas\} iunit=CACE\{iunit\}
.param count1=CACE\{count1\} count2=CACE\{count2\} count3=CACE\{count3\}
.param count4=CACE\{count4\} count5=CACE\{count5\} countref=CACE\{countref\}
.include CACE\{root\}/benches/array.inc
"}
C {code_shown.sym} 40 200 0 0 {name=cace only_toplevel=false value="
* begin cace
.include CACE\{root\}/build/datasheets/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.control
echo $vb_v $unit_ua $d1_ua $d2_ua $d3_ua $d4_ua $d5_ua $ref_ua $d1_error_pct $d2_error_pct $d3_error_pct $d4_error_pct $d5_error_pct $ref_error_pct $worst_error_pct $d1_c_ff $d2_c_ff $d3_c_ff $d4_c_ff $d5_c_ff $ref_c_ff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
* end cace
"}
