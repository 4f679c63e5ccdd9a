v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -30 125 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=in}
L 4 -100 0 -80 0 {}
T {outp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=outn dir=in}
L 4 -100 20 -80 20 {}
T {outn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=in}
L 4 -100 40 -80 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=cmc dir=out}
L 4 80 0 100 0 {}
T {cmc} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=nbias dir=in}
L 4 -100 60 -80 60 {}
T {nbias} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pd dir=in}
L 4 -100 80 -80 80 {}
T {pd} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=rst dir=in}
L 4 -100 100 -80 100 {}
T {rst} -75 94 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 80 20 100 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 80 40 100 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
