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
L 4 100 -20 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -20 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=cp dir=in}
T {cp} -95 -5 0 0 0.2 0.2 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cn dir=in}
T {cn} -95 15 0 0 0.2 0.2 {}
L 4 -100 40 -120 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=op dir=out}
T {op} -95 35 0 0 0.2 0.2 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=on dir=out}
T {on} -95 55 0 0 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vbuf dir=in}
T {vbuf} 95 35 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vdd dir=inout}
T {vdd} 95 55 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=gnd dir=inout}
T {gnd} 95 75 0 1 0.2 0.2 {}
T {@symname} -60 130 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
