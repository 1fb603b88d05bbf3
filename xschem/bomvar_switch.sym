v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
L 4 130 20 150 20 {}
L 4 130 40 150 40 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 7 -150 -40 -130 -40 {bus=true}
L 7 -150 -20 -130 -20 {bus=true}
L 7 130 -40 150 -40 {bus=true}
L 7 130 -20 150 -20 {bus=true}
B 5 -152.5 -42.5 -147.5 -37.5 {name=sig_en[4:0] dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=dump_en[4:0] dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=sb[4:0] dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=db[4:0] dir=out}
B 5 147.5 17.5 152.5 22.5 {name=vb_on dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=vb_off dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=vddd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {@symname} -70 -8 0 0 0.3 0.3 {}
T {@name} 135 -95 0 0 0.2 0.2 {}
T {sig_en[4:0]} -125 -46 0 0 0.2 0.2 {}
T {dump_en[4:0]} -125 -26 0 0 0.2 0.2 {}
T {sb[4:0]} 125 -46 0 1 0.2 0.2 {}
T {db[4:0]} 125 -26 0 1 0.2 0.2 {}
T {vb_on} 125 14 0 1 0.2 0.2 {}
T {vb_off} 125 34 0 1 0.2 0.2 {}
T {vdd} -50 -76 0 0 0.2 0.2 {}
T {vddd} 30 -76 0 0 0.2 0.2 {}
T {gnd} -10 62 0 0 0.2 0.2 {}
