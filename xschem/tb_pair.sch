v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair testbench: drains at vdd/2, both gates on g, sources and body on vs} -420 -260 0 0 0.3 0.3 {}
C {CACE\{DUT_name\}.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=da}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=db}
C {lab_pin.sym} -80 40 0 0 {name=p3 lab=ga}
C {lab_pin.sym} 80 0 0 1 {name=p4 lab=gb}
C {lab_pin.sym} 80 20 0 1 {name=p5 lab=s}
C {lab_pin.sym} 80 40 0 1 {name=p6 lab=s}
C {vsource.sym} -480 0 0 0 {name=Vs value="dc \{vs\}"}
C {lab_pin.sym} -480 -30 0 0 {name=p7 lab=s}
C {lab_pin.sym} -480 30 0 0 {name=p8 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vda value="dc \{vdd/2\} ac 0"}
C {lab_pin.sym} -400 -30 0 0 {name=p9 lab=da}
C {lab_pin.sym} -400 30 0 0 {name=p10 lab=0}
C {vsource.sym} -320 0 0 0 {name=Vdb value="dc \{vdd/2\} ac 0"}
C {lab_pin.sym} -320 -30 0 0 {name=p11 lab=db}
C {lab_pin.sym} -320 30 0 0 {name=p12 lab=0}
C {vsource.sym} -240 0 0 0 {name=Vg value="dc \{vdd/2\}"}
C {lab_pin.sym} -240 -30 0 0 {name=p13 lab=g}
C {lab_pin.sym} -240 30 0 0 {name=p14 lab=0}
C {vsource.sym} -160 0 0 0 {name=Vga value="dc 0 ac 0"}
C {lab_pin.sym} -160 -30 0 0 {name=p15 lab=ga}
C {lab_pin.sym} -160 30 0 0 {name=p16 lab=g}
C {vsource.sym} -160 120 0 0 {name=Vgb value="dc 0 ac 0"}
C {lab_pin.sym} -160 90 0 0 {name=p17 lab=gb}
C {lab_pin.sym} -160 150 0 0 {name=p18 lab=g}
C {code_shown.sym} -420 200 0 0 {name=bench only_toplevel=false value="
.param vs=CACE\{vs\}
.include CACE\{root\}/benches/pair.inc
"}
C {code_shown.sym} 40 200 0 0 {name=cace only_toplevel=false value="
* begin cace
.include CACE\{root\}/build/datasheets/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}
.control
echo $vgs_v $gm_id $gds_us $offset_mv $c_da $c_db $c_ga $c_gb $balance_pct > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
* end cace
"}
