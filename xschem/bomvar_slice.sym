v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=inp dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inn dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=ep dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=xp dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=xn dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=cp dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=cn dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=vdd dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=sb dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=db dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=gnd dir=inout}
T {inp} -95 -127 0 0 0.2 0.2 {}
T {inn} -95 -107 0 0 0.2 0.2 {}
T {ep} -95 -87 0 0 0.2 0.2 {}
T {en} -95 -67 0 0 0.2 0.2 {}
T {xp} -95 -47 0 0 0.2 0.2 {}
T {xn} -95 -27 0 0 0.2 0.2 {}
T {cp} 95 -127 0 1 0.2 0.2 {}
T {cn} 95 -107 0 1 0.2 0.2 {}
T {vdd} 95 -87 0 1 0.2 0.2 {}
T {sb} 95 -67 0 1 0.2 0.2 {}
T {db} 95 -47 0 1 0.2 0.2 {}
T {gnd} 95 -27 0 1 0.2 0.2 {}
T {@symname} -60 60 0 0 0.25 0.25 {}
T {@name} -60 -170 0 0 0.25 0.25 {}
