v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=IN dir=in}
T {IN} -56 -36 0 0 0.12 0.12 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUT dir=out}
T {OUT} 56 -36 0 1 0.12 0.12 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=TAP dir=out}
T {TAP} 56 -16 0 1 0.12 0.12 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VREG dir=inout}
T {VREG} 56 4 0 1 0.12 0.12 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {VSS} 56 24 0 1 0.12 0.12 {}
T {@symname} -56 -70 0 0 0.2 0.2 {}
T {@name} -56 54 0 0 0.2 0.2 {}
