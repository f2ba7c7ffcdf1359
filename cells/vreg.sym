v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=in}
T {VREF} -76 -26 0 0 0.12 0.12 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=FB dir=in}
T {FB} -76 -6 0 0 0.12 0.12 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
T {EN} -76 14 0 0 0.12 0.12 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VREG dir=out}
T {VREG} 76 -26 0 1 0.12 0.12 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 76 -6 0 1 0.12 0.12 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 76 14 0 1 0.12 0.12 {}
T {@symname} -76 -60 0 0 0.2 0.2 {}
T {@name} -76 44 0 0 0.2 0.2 {}
