v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=IIN}
C {devices/ipin.sym} -400 -660 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -620 0 0 {name=p3 lab=CLKOUT}
C {devices/iopin.sym} -400 -580 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p5 lab=VSS}
T {input mirror} -420 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -300 0 0 {name=MNIN
l=50u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -340 -330 2 0 {name=l1 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -340 -270 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l3 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -340 -300 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {input diode, 4/50: 200 um2 because its error reaches the whole ring} -420 -260 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -300 0 0 {name=MNPB
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} -180 -330 2 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 -270 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l7 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -180 -300 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {4/12.5 copy into the pmos bias, 4 times the diode} -260 -260 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -420 0 0 {name=MPPB
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -180 -450 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -390 2 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 -420 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {pmos bias diode, 2/10} -260 -380 0 0 0.2 0.2 {layer=4}
T {buffer bias} -420 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 20 0 0 {name=MPQ0
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -340 -10 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 50 2 0 {name=l14 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -380 20 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -340 20 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {four copies, so the buffer bias runs at 4 iin} -420 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 20 0 0 {name=MPQ1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -180 -10 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 50 2 0 {name=l18 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -220 20 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 20 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {2/10, as MPPB} -260 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 20 0 0 {name=MPQ2
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} -20 -10 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 50 2 0 {name=l22 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -60 20 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 20 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {2/10, as MPPB} -100 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 20 0 0 {name=MPQ3
l=10u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 140 -10 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 50 2 0 {name=l26 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 100 20 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 140 20 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {2/10, as MPPB} 60 60 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 180 0 0 {name=MNQD
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -340 150 2 0 {name=l29 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -340 210 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 180 0 0 {name=l31 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -340 180 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {buffer nmos diode, 1/0.5: short, so the wide stages stay small} -420 220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 180 0 0 {name=MNQR
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -180 150 2 0 {name=l33 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} -180 210 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 180 0 0 {name=l35 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -180 180 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {1/0.5 copy into the buffer pmos diode} -260 220 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -40 180 0 0 {name=MPQD
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -20 150 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 210 2 0 {name=l38 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} -60 180 0 0 {name=l39 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} -20 180 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {buffer pmos diode, 1/0.5} -100 220 0 0 0.2 0.2 {layer=4}
T {ring, five current-starved stages} 400 -700 0 0 0.3 0.3 {}
T {stage 1, enable nand} 360 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -560 0 0 {name=MPS1
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 420 -590 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -530 2 0 {name=l42 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -560 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {6/10: three times the pull-down current} 340 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -440 0 0 {name=MPW1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 -470 2 0 {name=l45 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 420 -410 2 0 {name=l46 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l47 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 420 -440 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {1/1 switch: long for leakage, wide to pass 6 iin cold} 340 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -440 0 0 {name=MPE
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 580 -470 2 0 {name=l49 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 580 -410 2 0 {name=l50 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 540 -440 0 0 {name=l51 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 -440 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {enable pull-up, 1/1} 500 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -320 0 0 {name=MNE
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 -350 2 0 {name=l53 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -290 2 0 {name=l54 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l55 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -320 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {enable, 1/1} 340 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MNW1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 -230 2 0 {name=l57 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l58 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l59 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {1/1 switch: long for leakage} 340 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -80 0 0 {name=MNS1
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 420 -110 2 0 {name=l61 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} 420 -50 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l63 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 420 -80 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {4/12.5, 4 times MNIN} 340 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=CR1
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 90 2 0 {name=l66 sig_type=std_logic lab=n1}
T {cmim 2x2 um: 30 kHz at 2 nA} 480 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 600 60 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 600 30 2 0 {name=l67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 600 90 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {wire} 560 100 0 0 0.2 0.2 {layer=4}
T {stage 2} 800 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -560 0 0 {name=MPS2
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 860 -590 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -530 2 0 {name=l70 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 860 -560 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {6/10, as MPS1} 780 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -440 0 0 {name=MPW2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 860 -470 2 0 {name=l73 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 860 -410 2 0 {name=l74 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l75 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 -440 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {1/1, as MPW1} 780 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -320 0 0 {name=MNW2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 860 -350 2 0 {name=l77 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 860 -290 2 0 {name=l78 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l79 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 860 -320 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {1/1, as MNW1} 780 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -200 0 0 {name=MNS2
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 860 -230 2 0 {name=l81 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} 860 -170 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l83 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 860 -200 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {4/12.5, 4 times MNIN} 780 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 960 60 0 0 {name=CR2
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 960 30 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 90 2 0 {name=l86 sig_type=std_logic lab=n2}
T {as CR1} 920 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1040 60 0 0 {name=CW2 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1040 30 2 0 {name=l87 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1040 90 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {stage 3} 1240 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -560 0 0 {name=MPS3
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1300 -590 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -530 2 0 {name=l90 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 -560 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {6/10, as MPS1} 1220 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -440 0 0 {name=MPW3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1300 -470 2 0 {name=l93 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 1300 -410 2 0 {name=l94 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l95 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1300 -440 2 0 {name=l96 sig_type=std_logic lab=VDD}
T {1/1, as MPW1} 1220 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -320 0 0 {name=MNW3
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1300 -350 2 0 {name=l97 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1300 -290 2 0 {name=l98 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1260 -320 0 0 {name=l99 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1300 -320 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {1/1, as MNW1} 1220 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -200 0 0 {name=MNS3
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1300 -230 2 0 {name=l101 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 1300 -170 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l103 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1300 -200 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {4/12.5, 4 times MNIN} 1220 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1400 60 0 0 {name=CR3
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 2 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 90 2 0 {name=l106 sig_type=std_logic lab=n3}
T {as CR1} 1360 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1480 60 0 0 {name=CW3 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1480 30 2 0 {name=l107 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1480 90 2 0 {name=l108 sig_type=std_logic lab=VSS}
T {stage 4} 1680 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -560 0 0 {name=MPS4
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 1740 -590 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 -530 2 0 {name=l110 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 1700 -560 0 0 {name=l111 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1740 -560 2 0 {name=l112 sig_type=std_logic lab=VDD}
T {6/10, as MPS1} 1660 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -440 0 0 {name=MPW4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1740 -470 2 0 {name=l113 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 1740 -410 2 0 {name=l114 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1700 -440 0 0 {name=l115 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1740 -440 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {1/1, as MPW1} 1660 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -320 0 0 {name=MNW4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1740 -350 2 0 {name=l117 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1740 -290 2 0 {name=l118 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 1700 -320 0 0 {name=l119 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1740 -320 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {1/1, as MNW1} 1660 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -200 0 0 {name=MNS4
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1740 -230 2 0 {name=l121 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 1740 -170 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l123 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 1740 -200 2 0 {name=l124 sig_type=std_logic lab=VSS}
T {4/12.5, 4 times MNIN} 1660 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1840 60 0 0 {name=CR4
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 90 2 0 {name=l126 sig_type=std_logic lab=n4}
T {as CR1} 1800 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1920 60 0 0 {name=CW4 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 2 0 {name=l127 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1920 90 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {stage 5} 2120 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -560 0 0 {name=MPS5
l=10u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 2180 -590 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -530 2 0 {name=l130 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l131 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2180 -560 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {6/10, as MPS1} 2100 -520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -440 0 0 {name=MPW5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2180 -470 2 0 {name=l133 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 2180 -410 2 0 {name=l134 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l135 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2180 -440 2 0 {name=l136 sig_type=std_logic lab=VDD}
T {1/1, as MPW1} 2100 -400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -320 0 0 {name=MNW5
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2180 -350 2 0 {name=l137 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2180 -290 2 0 {name=l138 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 2140 -320 0 0 {name=l139 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 2180 -320 2 0 {name=l140 sig_type=std_logic lab=VSS}
T {1/1, as MNW1} 2100 -280 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -200 0 0 {name=MNS5
l=12.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 2180 -230 2 0 {name=l141 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 2180 -170 2 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l143 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 2180 -200 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {4/12.5, 4 times MNIN} 2100 -160 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 2280 60 0 0 {name=CR5
model=cap_cmim
w=2u
l=2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2280 30 2 0 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 90 2 0 {name=l146 sig_type=std_logic lab=n5}
T {as CR1} 2240 100 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 2360 60 0 0 {name=CW5 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 2360 30 2 0 {name=l147 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 2360 90 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {output buffer, starving current grows stage by stage} 400 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 360 0 0 {name=MPB1S
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 420 330 2 0 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 390 2 0 {name=l150 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l151 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 420 360 2 0 {name=l152 sig_type=std_logic lab=VDD}
T {4/0.5: 16 iin} 340 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 480 0 0 {name=MPB1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 450 2 0 {name=l153 sig_type=std_logic lab=bp1}
C {devices/lab_pin.sym} 420 510 2 0 {name=l154 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 480 0 0 {name=l155 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 420 480 2 0 {name=l156 sig_type=std_logic lab=VDD}
T {0.3/1: small load on the stage before} 340 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNB1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 570 2 0 {name=l157 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 420 630 2 0 {name=l158 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l159 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 420 600 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {0.3/1: small load on the stage before} 340 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MNB1S
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 420 690 2 0 {name=l161 sig_type=std_logic lab=bn1}
C {devices/lab_pin.sym} 420 750 2 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 720 0 0 {name=l163 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 420 720 2 0 {name=l164 sig_type=std_logic lab=VSS}
T {4/0.5, as MPB1S} 340 760 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 560 560 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 560 530 2 0 {name=l165 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 560 590 2 0 {name=l166 sig_type=std_logic lab=VSS}
T {wire} 520 600 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 360 0 0 {name=MPB2S
l=0.5u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 840 330 2 0 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 390 2 0 {name=l168 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 800 360 0 0 {name=l169 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 840 360 2 0 {name=l170 sig_type=std_logic lab=VDD}
T {32/0.5: 128 iin} 760 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 480 0 0 {name=MPB2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 840 450 2 0 {name=l171 sig_type=std_logic lab=bp2}
C {devices/lab_pin.sym} 840 510 2 0 {name=l172 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 800 480 0 0 {name=l173 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 840 480 2 0 {name=l174 sig_type=std_logic lab=VDD}
T {0.3/1: small load on the stage before} 760 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 600 0 0 {name=MNB2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 840 570 2 0 {name=l175 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 840 630 2 0 {name=l176 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 800 600 0 0 {name=l177 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 840 600 2 0 {name=l178 sig_type=std_logic lab=VSS}
T {0.3/1: small load on the stage before} 760 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 720 0 0 {name=MNB2S
l=0.5u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 840 690 2 0 {name=l179 sig_type=std_logic lab=bn2}
C {devices/lab_pin.sym} 840 750 2 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 720 0 0 {name=l181 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 840 720 2 0 {name=l182 sig_type=std_logic lab=VSS}
T {32/0.5, as MPB2S} 760 760 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 980 560 0 0 {name=CB2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 980 530 2 0 {name=l183 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 980 590 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {wire} 940 600 0 0 0.2 0.2 {layer=4}
T {regenerative stage: forward inverter, z inverter and keeper} 1200 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 360 0 0 {name=MPB3S
l=0.5u
w=128u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=43.52p ad=43.52p ps=256.7u pd=256.7u}
C {devices/lab_pin.sym} 1260 330 2 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 390 2 0 {name=l186 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l187 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 1260 360 2 0 {name=l188 sig_type=std_logic lab=VDD}
T {128/0.5, 512 iin: edges under 100 ns at 0.2 nA} 1180 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 480 0 0 {name=MPB3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1260 450 2 0 {name=l189 sig_type=std_logic lab=bp3}
C {devices/lab_pin.sym} 1260 510 2 0 {name=l190 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l191 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1260 480 2 0 {name=l192 sig_type=std_logic lab=VDD}
T {0.3/1: small load on b2} 1180 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 600 0 0 {name=MNB3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1260 570 2 0 {name=l193 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1260 630 2 0 {name=l194 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l195 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l196 sig_type=std_logic lab=VSS}
T {0.3/1: small load on b2} 1180 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 720 0 0 {name=MNB3S
l=0.5u
w=128u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=43.52p ad=43.52p ps=256.7u pd=256.7u}
C {devices/lab_pin.sym} 1260 690 2 0 {name=l197 sig_type=std_logic lab=bn3}
C {devices/lab_pin.sym} 1260 750 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l199 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 1260 720 2 0 {name=l200 sig_type=std_logic lab=VSS}
T {128/0.5, as MPB3S} 1180 760 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 360 0 0 {name=MPZS
l=0.5u
w=32u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 1680 330 2 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 390 2 0 {name=l202 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1640 360 0 0 {name=l203 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 1680 360 2 0 {name=l204 sig_type=std_logic lab=VDD}
T {32/0.5: z follows y within a few ns} 1600 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 480 0 0 {name=MPZ
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1680 450 2 0 {name=l205 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1680 510 2 0 {name=l206 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1640 480 0 0 {name=l207 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1680 480 2 0 {name=l208 sig_type=std_logic lab=VDD}
T {0.3/1: small load on y} 1600 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 600 0 0 {name=MNZ
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1680 570 2 0 {name=l209 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1680 630 2 0 {name=l210 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l211 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1680 600 2 0 {name=l212 sig_type=std_logic lab=VSS}
T {0.3/1: small load on y} 1600 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 720 0 0 {name=MNZS
l=0.5u
w=32u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.88p ad=10.88p ps=64.68u pd=64.68u}
C {devices/lab_pin.sym} 1680 690 2 0 {name=l213 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1680 750 2 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 720 0 0 {name=l215 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 1680 720 2 0 {name=l216 sig_type=std_logic lab=VSS}
T {32/0.5, as MPZS} 1600 760 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 360 0 0 {name=MPKS
l=0.5u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 2100 330 2 0 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2100 390 2 0 {name=l218 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 2060 360 0 0 {name=l219 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} 2100 360 2 0 {name=l220 sig_type=std_logic lab=VDD}
T {keeper 16/0.5, an eighth of the forward stage} 2020 400 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 480 0 0 {name=MPK
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2100 450 2 0 {name=l221 sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 2100 510 2 0 {name=l222 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l223 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2100 480 2 0 {name=l224 sig_type=std_logic lab=VDD}
T {0.3/1: small load on z} 2020 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 600 0 0 {name=MNK
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2100 570 2 0 {name=l225 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2100 630 2 0 {name=l226 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2060 600 0 0 {name=l227 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 2100 600 2 0 {name=l228 sig_type=std_logic lab=VSS}
T {0.3/1: small load on z} 2020 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 720 0 0 {name=MNKS
l=0.5u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {devices/lab_pin.sym} 2100 690 2 0 {name=l229 sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 2100 750 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2060 720 0 0 {name=l231 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} 2100 720 2 0 {name=l232 sig_type=std_logic lab=VSS}
T {16/0.5, as MPKS} 2020 760 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1400 560 0 0 {name=CY model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 2 0 {name=l233 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1400 590 2 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire} 1360 600 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1820 560 0 0 {name=CZ model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 2 0 {name=l235 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1820 590 2 0 {name=l236 sig_type=std_logic lab=VSS}
T {wire} 1780 600 0 0 0.2 0.2 {layer=4}
T {first unstarved gate} 2560 420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 480 0 0 {name=MPD
l=1u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 2620 450 2 0 {name=l237 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2620 510 2 0 {name=l238 sig_type=std_logic lab=CLKOUT}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l239 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2620 480 2 0 {name=l240 sig_type=std_logic lab=VDD}
T {0.6/1: drives one standard-cell input} 2540 520 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MND
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 2620 570 2 0 {name=l241 sig_type=std_logic lab=CLKOUT}
C {devices/lab_pin.sym} 2620 630 2 0 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l243 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2620 600 2 0 {name=l244 sig_type=std_logic lab=VSS}
T {0.3/1: drives one standard-cell input} 2540 640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -360 400 0 0 {name=CW_IIN model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -360 370 2 0 {name=l245 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} -360 430 2 0 {name=l246 sig_type=std_logic lab=VSS}
T {bias line wire} -400 440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} -260 400 0 0 {name=CW_vbp model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -260 370 2 0 {name=l247 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -260 430 2 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -160 400 0 0 {name=CW_vbnb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -160 370 2 0 {name=l249 sig_type=std_logic lab=vbnb}
C {devices/lab_pin.sym} -160 430 2 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -60 400 0 0 {name=CW_vbpb model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -60 370 2 0 {name=l251 sig_type=std_logic lab=vbpb}
C {devices/lab_pin.sym} -60 430 2 0 {name=l252 sig_type=std_logic lab=VSS}
T {the pull-up runs at three times the pull-down current, so each stage trips near the pmos} 400 130 0 0 0.2 0.2 {layer=4}
T {switch threshold and the period's drift over temperature largely cancels} 400 150 0 0 0.2 0.2 {layer=4}
T {the cmim top plates go to vss: the model's series resistor then hangs from ground} 400 180 0 0 0.2 0.2 {layer=4}
T {and the operating point converges} 400 200 0 0 0.2 0.2 {layer=4}
C {devices/code_shown.sym} -420 560 0 0 {name=nodeset only_toplevel=false value=".nodeset v(n1)=1 v(n2)=0 v(n3)=1 v(n4)=0 v(n5)=1 v(b1)=1 v(b2)=0 v(y)=1 v(z)=0 v(CLKOUT)=0"}
T {the ring's rail states defeat gmin and source stepping when cold,} -420 500 0 0 0.2 0.2 {layer=4}
T {so the stopped state is given as a starting guess} -420 520 0 0 0.2 0.2 {layer=4}
