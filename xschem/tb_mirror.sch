v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror testbench: IN takes iin from an ideal source and is tied to VB, OUT is held at at,
VC comes from the cell's bias branch, S and B sit on rail} -420 -260 0 0 0.3 0.3 {}
C {CACE\{DUT_name\}.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=in}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=out}
C {lab_pin.sym} -80 40 0 0 {name=p3 lab=in}
C {lab_pin.sym} 80 0 0 1 {name=p4 lab=vc}
C {lab_pin.sym} 80 20 0 1 {name=p5 lab=rail}
C {lab_pin.sym} 80 40 0 1 {name=p6 lab=rail}
C {vsource.sym} -400 0 0 0 {name=Vdd value="dc \{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=p7 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=p8 lab=0}
C {vsource.sym} -320 0 0 0 {name=Vrail value="dc \{rail\}"}
C {lab_pin.sym} -320 -30 0 0 {name=p9 lab=rail}
C {lab_pin.sym} -320 30 0 0 {name=p10 lab=0}
C {isource.sym} -240 0 0 0 {name=Iin value="dc \{iin\}"}
C {lab_pin.sym} -240 -30 0 0 {name=p11 lab=vdd}
C {lab_pin.sym} -240 30 0 0 {name=p12 lab=in}
C {vsource.sym} -160 0 0 0 {name=Vout value="dc \{at\}"}
C {lab_pin.sym} -160 -30 0 0 {name=p13 lab=out}
C {lab_pin.sym} -160 30 0 0 {name=p14 lab=0}
C {code_shown.sym} -420 100 0 0 {name=bench only_toplevel=false value="
.param iin=CACE\{iin\} at=CACE\{at\} lo=CACE\{lo\} hi=CACE\{hi\}
.param iexp=CACE\{iexp\} sign=CACE\{sign\} rail=CACE\{rail\}
Xbias vdd vc CACE\{bias\}
.include CACE\{root\}/benches/mirror_bias.inc
.include CACE\{root\}/benches/mirror.inc
"}
C {code_shown.sym} 40 100 0 0 {name=cace only_toplevel=false value="
* begin cace
.include CACE\{root\}/build/datasheets/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.control
echo $iout_ua $ratio_pct $ratio_error_pct $compliance_pct $rout_mohm $vc_v $source_vds_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
* end cace
"}
