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
L 4 100 -20 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -20 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
T {iref} -95 -5 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbias dir=out}
T {vbias} 95 -5 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vb_on dir=out}
T {vb_on} 95 15 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=vb_off dir=out}
T {vb_off} 95 35 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vbuf dir=out}
T {vbuf} 95 55 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
T {vdd} 95 75 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=gnd dir=inout}
T {gnd} 95 95 0 1 0.2 0.2 {}
T {@symname} -60 150 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
