v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=VOUT dir=inout}
L 7 -150 -40 -130 -40 {}
T {VOUT} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VH dir=inout}
L 7 -150 -20 -130 -20 {}
T {VH} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VFB dir=inout}
L 7 -150 0 -130 0 {}
T {VFB} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VL dir=inout}
L 7 -150 20 -130 20 {}
T {VL} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VSS dir=inout}
L 7 -150 40 -130 40 {}
T {VSS} -125 34 0 0 0.2 0.2 {}
T {@symname} 0 70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -90 0 0 0.3 0.3 {hcenter=true}
