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
C {devices/ipin.sym} -400 80 0 0 {name=p7 lab=VCAS}
N -400 80 -340 80 {lab=VCAS}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=ID1}
N -400 120 -340 120 {lab=ID1}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=ID2}
N -400 160 -340 160 {lab=ID2}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=VDD}
N -400 200 -340 200 {lab=VDD}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=VSS}
N -400 240 -340 240 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MS1 w=24u l=0.9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 0 -40 0 {lab=VG1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VG1}
N 20 30 20 50 {lab=S1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=S1}
N 20 0 40 0 {lab=VDD}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MS1, MS2: 4 fingers of 6/0.9, twice the W/L of the first release at the same I_D2, so the cold density halves. 21.6 um2 each for 0.67 mV sigma of dV_T} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MS2 w=24u l=0.9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -30 540 -50 {lab=VDD}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 500 0 480 0 {lab=VG2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=VG2}
N 540 30 540 50 {lab=S2}
C {devices/lab_pin.sym} 540 50 0 0 {name=l7 sig_type=std_logic lab=S2}
N 540 0 560 0 {lab=VDD}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MC1 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=2.964p ps=16.36u pd=16.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 20 250 {lab=S1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 sig_type=std_logic lab=S1}
N -20 300 -40 300 {lab=VCAS}
C {devices/lab_pin.sym} -40 300 0 0 {name=l10 sig_type=std_logic lab=VCAS}
N 20 330 20 350 {lab=ID1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=ID1}
N 20 300 40 300 {lab=VDD}
C {devices/lab_pin.sym} 40 300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MC1, MC2: hv cascodes hold each sensor at V_SD near 0.15 V, so its thin-oxide drain does not leak at 85 C, 7.8 um fingers} 90 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 300 0 0 {name=MC2 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=2.964p ps=16.36u pd=16.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 270 540 250 {lab=S2}
C {devices/lab_pin.sym} 540 250 0 0 {name=l13 sig_type=std_logic lab=S2}
N 500 300 480 300 {lab=VCAS}
C {devices/lab_pin.sym} 480 300 0 0 {name=l14 sig_type=std_logic lab=VCAS}
N 540 330 540 350 {lab=ID2}
C {devices/lab_pin.sym} 540 350 0 0 {name=l15 sig_type=std_logic lab=ID2}
N 540 300 560 300 {lab=VDD}
C {devices/lab_pin.sym} 560 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MDS1 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=5.304p ps=16.36u pd=32.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 20 550 {lab=S1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l17 sig_type=std_logic lab=S1}
N -20 600 -40 600 {lab=VDD}
C {devices/lab_pin.sym} -40 600 0 0 {name=l18 sig_type=std_logic lab=VDD}
N 20 630 20 650 {lab=S1}
C {devices/lab_pin.sym} 20 650 0 0 {name=l19 sig_type=std_logic lab=S1}
N 20 600 40 600 {lab=VDD}
C {devices/lab_pin.sym} 40 600 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 600 0 0 {name=MDID1 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=5.304p ps=16.36u pd=32.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 570 540 550 {lab=ID1}
C {devices/lab_pin.sym} 540 550 0 0 {name=l21 sig_type=std_logic lab=ID1}
N 500 600 480 600 {lab=VDD}
C {devices/lab_pin.sym} 480 600 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 540 630 540 650 {lab=ID1}
C {devices/lab_pin.sym} 540 650 0 0 {name=l23 sig_type=std_logic lab=ID1}
N 540 600 560 600 {lab=VDD}
C {devices/lab_pin.sym} 560 600 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MDS2 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=5.304p ps=16.36u pd=32.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 570 1060 550 {lab=S2}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l25 sig_type=std_logic lab=S2}
N 1020 600 1000 600 {lab=VDD}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 1060 630 1060 650 {lab=S2}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l27 sig_type=std_logic lab=S2}
N 1060 600 1080 600 {lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MDID2 w=15.6u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=2.964p ad=5.304p ps=16.36u pd=32.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 570 1580 550 {lab=ID2}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l29 sig_type=std_logic lab=ID2}
N 1540 600 1520 600 {lab=VDD}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 1580 630 1580 650 {lab=ID2}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l31 sig_type=std_logic lab=ID2}
N 1580 600 1600 600 {lab=VDD}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MDS1 to MDID2: end gates of the cascode islands, off, with both sides on one net so they carry no current} 90 560 0 0 0.25 0.25 {}
