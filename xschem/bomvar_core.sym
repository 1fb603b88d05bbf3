v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -20 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
T {inp} -95 -5 0 0 0.2 0.2 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
T {inn} -95 15 0 0 0.2 0.2 {}
L 4 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ep dir=inout}
T {ep} -95 35 0 0 0.2 0.2 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=en dir=inout}
T {en} -95 55 0 0 0.2 0.2 {}
L 4 -100 80 -120 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=cp dir=inout}
T {cp} -95 75 0 0 0.2 0.2 {}
L 4 -100 100 -120 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=cn dir=inout}
T {cn} -95 95 0 0 0.2 0.2 {}
L 4 -100 120 -120 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vdd dir=inout}
T {vdd} -95 115 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=sb[4:0] dir=in}
T {sb[4:0]} 95 -5 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=db[4:0] dir=in}
T {db[4:0]} 95 15 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vb_on dir=in}
T {vb_on} 95 35 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vb_off dir=in}
T {vb_off} 95 55 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=gnd dir=inout}
T {gnd} 95 75 0 1 0.2 0.2 {}
T {@symname} -60 170 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
