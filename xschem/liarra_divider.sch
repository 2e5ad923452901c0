v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ID1}
N -400 0 -340 0 {lab=ID1}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=ID2}
N -400 40 -340 40 {lab=ID2}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=ITAIL}
N -400 80 -340 80 {lab=ITAIL}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IOUT}
N -400 120 -340 120 {lab=IOUT}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
N -400 160 -340 160 {lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
N -400 200 -340 200 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1A w=52u l=1u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X as=9.88p ad=9.88p ps=56.94u pd=56.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 -30 20 -50 {lab=ID1}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=ID1}
N -20 0 -40 0 {lab=ID1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=ID1}
N 20 30 20 50 {lab=m1_1}
C {devices/lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=m1_1}
N 20 0 40 0 {lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {M1: 4 x L=1 stack, S=13. halo threshold keeps V_DS >= 4 U_T hot, IC < 0.07 at 110 nA cold} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M1B w=52u l=1u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X as=9.88p ad=9.88p ps=56.94u pd=56.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 -30 540 -50 {lab=m1_1}
C {devices/lab_pin.sym} 540 -50 0 0 {name=l5 sig_type=std_logic lab=m1_1}
N 500 0 480 0 {lab=ID1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=ID1}
N 540 30 540 50 {lab=m1_2}
C {devices/lab_pin.sym} 540 50 0 0 {name=l7 sig_type=std_logic lab=m1_2}
N 540 0 560 0 {lab=VSS}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M1C w=52u l=1u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X as=9.88p ad=9.88p ps=56.94u pd=56.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 -30 1060 -50 {lab=m1_2}
C {devices/lab_pin.sym} 1060 -50 0 0 {name=l9 sig_type=std_logic lab=m1_2}
N 1020 0 1000 0 {lab=ID1}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=ID1}
N 1060 30 1060 50 {lab=m1_3}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l11 sig_type=std_logic lab=m1_3}
N 1060 0 1080 0 {lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M1D w=52u l=1u ng=13 m=1 model=sg13_hv_nmos spiceprefix=X as=9.88p ad=9.88p ps=56.94u pd=56.94u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 -30 1580 -50 {lab=m1_3}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l13 sig_type=std_logic lab=m1_3}
N 1540 0 1520 0 {lab=ID1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l14 sig_type=std_logic lab=ID1}
N 1580 30 1580 50 {lab=VSS}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 1580 0 1600 0 {lab=VSS}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=M4A w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=4.56p ad=4.56p ps=26.28u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2100 -30 2100 -50 {lab=ID2}
C {devices/lab_pin.sym} 2100 -50 0 0 {name=l17 sig_type=std_logic lab=ID2}
N 2060 0 2040 0 {lab=ID2}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l18 sig_type=std_logic lab=ID2}
N 2100 30 2100 50 {lab=m4_1}
C {devices/lab_pin.sym} 2100 50 0 0 {name=l19 sig_type=std_logic lab=m4_1}
N 2100 0 2120 0 {lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M4: same 4 um fingers as M1, S=6. V_DS >= 4 U_T at 85 C ff with I_D2 near 2 nA} 2170 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=M4B w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=4.56p ad=4.56p ps=26.28u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 -30 2620 -50 {lab=m4_1}
C {devices/lab_pin.sym} 2620 -50 0 0 {name=l21 sig_type=std_logic lab=m4_1}
N 2580 0 2560 0 {lab=ID2}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l22 sig_type=std_logic lab=ID2}
N 2620 30 2620 50 {lab=m4_2}
C {devices/lab_pin.sym} 2620 50 0 0 {name=l23 sig_type=std_logic lab=m4_2}
N 2620 0 2640 0 {lab=VSS}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M4C w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=4.56p ad=4.56p ps=26.28u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 270 20 250 {lab=m4_2}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=m4_2}
N -20 300 -40 300 {lab=ID2}
C {devices/lab_pin.sym} -40 300 0 0 {name=l26 sig_type=std_logic lab=ID2}
N 20 330 20 350 {lab=m4_3}
C {devices/lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=m4_3}
N 20 300 40 300 {lab=VSS}
C {devices/lab_pin.sym} 40 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 300 0 0 {name=M4D w=24u l=1u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X as=4.56p ad=4.56p ps=26.28u pd=26.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 270 540 250 {lab=m4_3}
C {devices/lab_pin.sym} 540 250 0 0 {name=l29 sig_type=std_logic lab=m4_3}
N 500 300 480 300 {lab=ID2}
C {devices/lab_pin.sym} 480 300 0 0 {name=l30 sig_type=std_logic lab=ID2}
N 540 330 540 350 {lab=VSS}
C {devices/lab_pin.sym} 540 350 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 540 300 560 300 {lab=VSS}
C {devices/lab_pin.sym} 560 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 300 0 0 {name=M2 w=4000u l=1u ng=400 m=1 model=sg13_hv_nmos spiceprefix=X as=760p ad=760p ps=4152u pd=4152u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 270 1060 250 {lab=C}
C {devices/lab_pin.sym} 1060 250 0 0 {name=l33 sig_type=std_logic lab=C}
N 1020 300 1000 300 {lab=ID1}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l34 sig_type=std_logic lab=ID1}
N 1060 330 1060 350 {lab=X}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l35 sig_type=std_logic lab=X}
N 1060 300 1080 300 {lab=VSS}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M2: S=4000 keeps its density 55x under M1 so V_X >= 4 U_T down to 3 nA of I_D1 (COARSE=0)} 1130 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=M3 w=360u l=1u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X as=68.4p ad=68.4p ps=373.68u pd=373.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 270 1580 250 {lab=M3D}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l37 sig_type=std_logic lab=M3D}
N 1540 300 1520 300 {lab=ID2}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l38 sig_type=std_logic lab=ID2}
N 1580 330 1580 350 {lab=X}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l39 sig_type=std_logic lab=X}
N 1580 300 1600 300 {lab=VSS}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {M3: same 10 um fingers as M2, G = S1 S3 / (S2 S4) = 0.195} 1650 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 300 0 0 {name=M3C w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.095p ad=0.095p ps=0.88u pd=0.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2100 270 2100 250 {lab=OD}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l41 sig_type=std_logic lab=OD}
N 2060 300 2040 300 {lab=VDD}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 2100 330 2100 350 {lab=M3D}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l43 sig_type=std_logic lab=M3D}
N 2100 300 2120 300 {lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {M3C: follower holds M3 drain near M2 drain (L=1 DIBL)} 2170 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=M2C w=150u l=4u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X as=28.5p ad=28.5p ps=155.7u pd=155.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 270 2620 250 {lab=VDD}
C {devices/lab_pin.sym} 2620 250 0 0 {name=l45 sig_type=std_logic lab=VDD}
N 2580 300 2560 300 {lab=VDD}
C {devices/lab_pin.sym} 2560 300 0 0 {name=l46 sig_type=std_logic lab=VDD}
N 2620 330 2620 350 {lab=C}
C {devices/lab_pin.sym} 2620 350 0 0 {name=l47 sig_type=std_logic lab=C}
N 2620 300 2640 300 {lab=VSS}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {M2C: 300x M3C for 300x its current, same V_GS at 27 C} 2690 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MT1 w=20u l=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.8p ad=3.8p ps=20.76u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 570 20 550 {lab=ITAIL}
C {devices/lab_pin.sym} 20 550 0 0 {name=l49 sig_type=std_logic lab=ITAIL}
N -20 600 -40 600 {lab=ITAIL}
C {devices/lab_pin.sym} -40 600 0 0 {name=l50 sig_type=std_logic lab=ITAIL}
N 20 630 20 650 {lab=VSS}
C {devices/lab_pin.sym} 20 650 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 600 40 600 {lab=VSS}
C {devices/lab_pin.sym} 40 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MT1, MT2: 1:1 weak-inversion tail mirror, 400 um2 each for 1% of rate each} 90 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 600 0 0 {name=MT2 w=20u l=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.8p ad=3.8p ps=20.76u pd=20.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 570 540 550 {lab=X}
C {devices/lab_pin.sym} 540 550 0 0 {name=l53 sig_type=std_logic lab=X}
N 500 600 480 600 {lab=ITAIL}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=ITAIL}
N 540 630 540 650 {lab=VSS}
C {devices/lab_pin.sym} 540 650 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 540 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MP1 w=8u l=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=1.52p ad=1.52p ps=8.76u pd=8.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 570 1060 550 {lab=VDD}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 1020 600 1000 600 {lab=OD}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l58 sig_type=std_logic lab=OD}
N 1060 630 1060 650 {lab=OD}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l59 sig_type=std_logic lab=OD}
N 1060 600 1080 600 {lab=VDD}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {MP1: hv pMOS so the diode keeps V_SD >= 4 U_T at 85 C ff, 80 um2 for 1.1% of rate} 1130 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MP2 w=72u l=10u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X as=13.68p ad=13.68p ps=78.84u pd=78.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 570 1580 550 {lab=VDD}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l61 sig_type=std_logic lab=VDD}
N 1540 600 1520 600 {lab=OD}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l62 sig_type=std_logic lab=OD}
N 1580 630 1580 650 {lab=IOUT}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l63 sig_type=std_logic lab=IOUT}
N 1580 600 1600 600 {lab=VDD}
C {devices/lab_pin.sym} 1600 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MP2: 18 fingers as MP1 has 2, gain 9; the CCO input mirror gives the other 4} 1650 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MDID1 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.76p ad=1.36p ps=4.38u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 870 20 850 {lab=ID1}
C {devices/lab_pin.sym} 20 850 0 0 {name=l65 sig_type=std_logic lab=ID1}
N -20 900 -40 900 {lab=VSS}
C {devices/lab_pin.sym} -40 900 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 20 930 20 950 {lab=ID1}
C {devices/lab_pin.sym} 20 950 0 0 {name=l67 sig_type=std_logic lab=ID1}
N 20 900 40 900 {lab=VSS}
C {devices/lab_pin.sym} 40 900 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 900 0 0 {name=MDM1_1 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 870 540 850 {lab=m1_1}
C {devices/lab_pin.sym} 540 850 0 0 {name=l69 sig_type=std_logic lab=m1_1}
N 500 900 480 900 {lab=VSS}
C {devices/lab_pin.sym} 480 900 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 540 930 540 950 {lab=m1_1}
C {devices/lab_pin.sym} 540 950 0 0 {name=l71 sig_type=std_logic lab=m1_1}
N 540 900 560 900 {lab=VSS}
C {devices/lab_pin.sym} 560 900 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 0 {name=MDM1_2 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 870 1060 850 {lab=m1_2}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l73 sig_type=std_logic lab=m1_2}
N 1020 900 1000 900 {lab=VSS}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l74 sig_type=std_logic lab=VSS}
N 1060 930 1060 950 {lab=m1_2}
C {devices/lab_pin.sym} 1060 950 0 0 {name=l75 sig_type=std_logic lab=m1_2}
N 1060 900 1080 900 {lab=VSS}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=MDM1_3 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 870 1580 850 {lab=m1_3}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l77 sig_type=std_logic lab=m1_3}
N 1540 900 1520 900 {lab=VSS}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l78 sig_type=std_logic lab=VSS}
N 1580 930 1580 950 {lab=m1_3}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l79 sig_type=std_logic lab=m1_3}
N 1580 900 1600 900 {lab=VSS}
C {devices/lab_pin.sym} 1600 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 900 0 0 {name=MDM4_1 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2100 870 2100 850 {lab=m4_1}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l81 sig_type=std_logic lab=m4_1}
N 2060 900 2040 900 {lab=VSS}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l82 sig_type=std_logic lab=VSS}
N 2100 930 2100 950 {lab=m4_1}
C {devices/lab_pin.sym} 2100 950 0 0 {name=l83 sig_type=std_logic lab=m4_1}
N 2100 900 2120 900 {lab=VSS}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 900 0 0 {name=MDM4_2 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 870 2620 850 {lab=m4_2}
C {devices/lab_pin.sym} 2620 850 0 0 {name=l85 sig_type=std_logic lab=m4_2}
N 2580 900 2560 900 {lab=VSS}
C {devices/lab_pin.sym} 2560 900 0 0 {name=l86 sig_type=std_logic lab=VSS}
N 2620 930 2620 950 {lab=m4_2}
C {devices/lab_pin.sym} 2620 950 0 0 {name=l87 sig_type=std_logic lab=m4_2}
N 2620 900 2640 900 {lab=VSS}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MDM4_3 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=1.52p ad=2.72p ps=8.76u pd=17.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 20 1170 20 1150 {lab=m4_3}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l89 sig_type=std_logic lab=m4_3}
N -20 1200 -40 1200 {lab=VSS}
C {devices/lab_pin.sym} -40 1200 0 0 {name=l90 sig_type=std_logic lab=VSS}
N 20 1230 20 1250 {lab=m4_3}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l91 sig_type=std_logic lab=m4_3}
N 20 1200 40 1200 {lab=VSS}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1200 0 0 {name=MDX w=80u l=1u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X as=15.2p ad=27.2p ps=83.04u pd=165.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 540 1170 540 1150 {lab=X}
C {devices/lab_pin.sym} 540 1150 0 0 {name=l93 sig_type=std_logic lab=X}
N 500 1200 480 1200 {lab=VSS}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l94 sig_type=std_logic lab=VSS}
N 540 1230 540 1250 {lab=X}
C {devices/lab_pin.sym} 540 1250 0 0 {name=l95 sig_type=std_logic lab=X}
N 540 1200 560 1200 {lab=VSS}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MDITAIL w=20u l=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=3.8p ad=6.8p ps=20.76u pd=41.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1060 1170 1060 1150 {lab=ITAIL}
C {devices/lab_pin.sym} 1060 1150 0 0 {name=l97 sig_type=std_logic lab=ITAIL}
N 1020 1200 1000 1200 {lab=VSS}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 1060 1230 1060 1250 {lab=ITAIL}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l99 sig_type=std_logic lab=ITAIL}
N 1060 1200 1080 1200 {lab=VSS}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1200 0 0 {name=MDC w=10u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.9p ad=3.4p ps=10.38u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 1170 1580 1150 {lab=C}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l101 sig_type=std_logic lab=C}
N 1540 1200 1520 1200 {lab=VSS}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l102 sig_type=std_logic lab=VSS}
N 1580 1230 1580 1250 {lab=C}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l103 sig_type=std_logic lab=C}
N 1580 1200 1600 1200 {lab=VSS}
C {devices/lab_pin.sym} 1600 1200 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1200 0 0 {name=MDM3D w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.095p ad=0.17p ps=0.88u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2100 1170 2100 1150 {lab=M3D}
C {devices/lab_pin.sym} 2100 1150 0 0 {name=l105 sig_type=std_logic lab=M3D}
N 2060 1200 2040 1200 {lab=VSS}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l106 sig_type=std_logic lab=VSS}
N 2100 1230 2100 1250 {lab=M3D}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l107 sig_type=std_logic lab=M3D}
N 2100 1200 2120 1200 {lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1200 0 0 {name=MDOD w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.095p ad=0.17p ps=0.88u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2620 1170 2620 1150 {lab=OD}
C {devices/lab_pin.sym} 2620 1150 0 0 {name=l109 sig_type=std_logic lab=OD}
N 2580 1200 2560 1200 {lab=VSS}
C {devices/lab_pin.sym} 2560 1200 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 2620 1230 2620 1250 {lab=OD}
C {devices/lab_pin.sym} 2620 1250 0 0 {name=l111 sig_type=std_logic lab=OD}
N 2620 1200 2640 1200 {lab=VSS}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {MD: end gates of the runs that end on a signal net, gate on VSS and both sides on that net, so no current flows} 90 860 0 0 0.25 0.25 {}
