v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {@symname} -30 145 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=ibias dir=inout}
L 4 80 0 100 0 {}
T {ibias} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ntail dir=in}
L 4 -100 0 -80 0 {}
T {ntail} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vcm dir=out}
L 4 80 20 100 20 {}
T {vcm} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=nbias dir=out}
L 4 80 40 100 40 {}
T {nbias} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=iref dir=inout}
L 4 80 60 100 60 {}
T {iref} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
L 4 -100 20 -80 20 {}
T {pd} -75 14 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 80 80 100 80 {}
T {vdd} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 80 100 100 100 {}
T {vss} 75 94 0 1 0.2 0.2 {}
