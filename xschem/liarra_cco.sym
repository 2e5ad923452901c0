v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 80 -40 100 -40 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IIN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=CLKOUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {IIN} -75 -46 0 0 0.2 0.2 {}
T {EN} -75 -26 0 0 0.2 0.2 {}
T {CLKOUT} 75 -46 0 1 0.2 0.2 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.3 0.3 {}
