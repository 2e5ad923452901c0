v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 100 -10 100 150 {}
L 4 100 150 -100 150 {}
L 4 -100 150 -100 -10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=IREF dir=in}
L 4 -120 10 -100 10 {}
T {IREF} -95 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=COARSE1 dir=in}
L 4 -120 30 -100 30 {}
T {COARSE1} -95 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=COARSE0 dir=in}
L 4 -120 50 -100 50 {}
T {COARSE0} -95 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=FINE3 dir=in}
L 4 -120 70 -100 70 {}
T {FINE3} -95 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=FINE2 dir=in}
L 4 -120 90 -100 90 {}
T {FINE2} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=FINE1 dir=in}
L 4 -120 110 -100 110 {}
T {FINE1} -95 104 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=FINE0 dir=in}
L 4 -120 130 -100 130 {}
T {FINE0} -95 124 0 0 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=VG1 dir=out}
L 4 120 10 100 10 {}
T {VG1} 95 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=VG2 dir=out}
L 4 120 30 100 30 {}
T {VG2} 95 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=VCAS dir=out}
L 4 120 50 100 50 {}
T {VCAS} 95 44 0 1 0.15 0.15 {}
B 5 117.5 67.5 122.5 72.5 {name=ITAIL dir=out}
L 4 120 70 100 70 {}
T {ITAIL} 95 64 0 1 0.15 0.15 {}
B 5 117.5 87.5 122.5 92.5 {name=VDD dir=inout}
L 4 120 90 100 90 {}
T {VDD} 95 84 0 1 0.15 0.15 {}
B 5 117.5 107.5 122.5 112.5 {name=VSS dir=inout}
L 4 120 110 100 110 {}
T {VSS} 95 104 0 1 0.15 0.15 {}
T {@symname} 0 155 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
