v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
T {@symname} -30 185 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=code0 dir=in}
L 4 -100 0 -80 0 {}
T {code0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code1 dir=in}
L 4 -100 20 -80 20 {}
T {code1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code2 dir=in}
L 4 -100 40 -80 40 {}
T {code2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code3 dir=in}
L 4 -100 60 -80 60 {}
T {code3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code4 dir=in}
L 4 -100 80 -80 80 {}
T {code4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code5 dir=in}
L 4 -100 100 -80 100 {}
T {code5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code6 dir=in}
L 4 -100 120 -80 120 {}
T {code6} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code7 dir=in}
L 4 -100 140 -80 140 {}
T {code7} -75 134 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=iref dir=inout}
L 4 100 0 80 0 {}
T {iref} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ntail dir=out}
L 4 100 20 80 20 {}
T {ntail} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=pd dir=in}
L 4 -100 160 -80 160 {}
T {pd} -75 154 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 100 40 80 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 100 60 80 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
