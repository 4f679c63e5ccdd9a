v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {@symname} -30 165 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refp dir=in}
L 4 -100 0 -80 0 {}
T {refp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=refn dir=in}
L 4 -100 20 -80 20 {}
T {refn} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=in}
L 4 -100 40 -80 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=rst_int dir=in}
L 4 -100 60 -80 60 {}
T {rst_int} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=chop dir=in}
L 4 -100 80 -80 80 {}
T {chop} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=strobe dir=in}
L 4 -100 100 -80 100 {}
T {strobe} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ia dir=out}
L 4 100 0 80 0 {}
T {ia} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ib dir=out}
L 4 100 20 80 20 {}
T {ib} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=oa dir=inout}
L 4 100 40 80 40 {}
T {oa} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ob dir=inout}
L 4 100 60 80 60 {}
T {ob} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=cp dir=out}
L 4 100 80 80 80 {}
T {cp} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=cn dir=out}
L 4 100 100 80 100 {}
T {cn} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=vdd dir=inout}
L 4 100 120 80 120 {}
T {vdd} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vss dir=inout}
L 4 100 140 80 140 {}
T {vss} 75 134 0 1 0.2 0.2 {}
