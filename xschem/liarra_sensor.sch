v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VG1}
N -400 0 -340 0 {lab=VG1}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=VG2}
N -400 40 -340 40 {lab=VG2}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ID1}
N -400 80 -340 80 {lab=ID1}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ID2}
N -400 120 -340 120 {lab=ID2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
N -400 160 -340 160 {lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
N -400 200 -340 200 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS1 w=15.6u l=1.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.304p ad=2.964p ps=32.56u pd=16.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=VG1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VG1}
N 20 30 20 50 {lab=ID1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=ID1}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MS1, MS2: S=12 for IC < 0.1 at 150 nA cold, 20 um2 each for 0.69 mV sigma of dV_T, 7.8 um fingers, short L for less drain edge (leakage)} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MS2 w=15.6u l=1.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.304p ad=2.964p ps=32.56u pd=16.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 500 0 480 0 {lab=VG2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=VG2}
N 540 30 540 50 {lab=ID2}
C {devices/lab_pin.sym} 540 50 0 0 {name=l7 sig_type=std_logic lab=ID2}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
