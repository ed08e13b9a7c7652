v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -90 60 70 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=in}
T {IN} -55 -66 0 0 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=P dir=in}
T {P} 55 -66 0 1 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=PB dir=in}
T {PB} -55 -26 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
T {OUT} 55 -26 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=Q dir=out}
T {Q} -55 14 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {VDD} 55 14 0 1 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
T {VSS} -55 54 0 0 0.2 0.2 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -115 0 0 0.25 0.25 {}
