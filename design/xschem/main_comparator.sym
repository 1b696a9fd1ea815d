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
B 5 -152.5 -42.5 -147.5 -37.5 {name=VDD dir=inout}
L 7 -150 -40 -130 -40 {}
T {VDD} -125 -46 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VSS dir=inout}
L 7 -150 -20 -130 -20 {}
T {VSS} -125 -26 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=CLK dir=in}
L 7 -150 0 -130 0 {}
T {CLK} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=INP dir=in}
L 7 -150 20 -130 20 {}
T {INP} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=INN dir=in}
L 7 -150 40 -130 40 {}
T {INN} -125 34 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=Q dir=out}
L 7 150 -40 130 -40 {}
T {Q} 125 -46 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=QB dir=out}
L 7 150 -20 130 -20 {}
T {QB} 125 -26 0 1 0.2 0.2 {}
T {@symname} 0 70 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -90 0 0 0.3 0.3 {hcenter=true}
