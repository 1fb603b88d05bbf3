v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bomvar: one unit slice of the steering array
------------------------------------------------------------
bomvar_slice: one unit slice of the steering array, P half left, N half right.
The input devices' collectors go to the side's shared node (xp, xn); from there each
slice has its own ballast and an equal signal / dump cascode pair. Every node of every
segment is the same per unit, so a segment's share is its unit count.} -40 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 -390 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 -360 0 0 {name=p3 lab=ep}
C {iopin.sym} -200 -330 0 0 {name=p4 lab=en}
C {iopin.sym} -200 -300 0 0 {name=p5 lab=xp}
C {iopin.sym} -200 -270 0 0 {name=p6 lab=xn}
C {iopin.sym} -200 -240 0 0 {name=p7 lab=cp}
C {iopin.sym} -200 -210 0 0 {name=p8 lab=cn}
C {iopin.sym} -200 -180 0 0 {name=p9 lab=vdd}
C {ipin.sym} -200 -150 0 0 {name=p10 lab=sb}
C {ipin.sym} -200 -120 0 0 {name=p11 lab=db}
C {iopin.sym} -200 -90 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=QSP model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 80 -300 0 0 {name=l1 lab=sb}
C {lab_pin.sym} 120 -330 2 0 {name=l2 lab=cp}
C {lab_pin.sym} 120 -270 2 0 {name=l3 lab=up}
C {lab_pin.sym} 120 -300 2 0 {name=l4 lab=gnd}
T {signal cascode, Nx=1: equal to the dump
device, so node up sees one conducting
device of one size at every code. selft=0:
at most 0.14 mW x 11 K/mW = 1.5 K, which
moves only its own Vbe (node up, 2.5 mV)} 160 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -120 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 80 -120 0 0 {name=l5 lab=db}
C {lab_pin.sym} 120 -150 2 0 {name=l6 lab=vdd}
C {lab_pin.sym} 120 -90 2 0 {name=l7 lab=up}
C {lab_pin.sym} 120 -120 2 0 {name=l8 lab=gnd}
T {dump cascode, Nx=1: the twin of QSP (selft=0
as QSP); its base is at vb_on whenever QSP's is not} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 40 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 80 40 0 0 {name=l9 lab=db}
C {lab_pin.sym} 120 10 2 0 {name=l10 lab=db}
C {lab_pin.sym} 120 70 2 0 {name=l11 lab=cp}
C {lab_pin.sym} 120 40 2 0 {name=l12 lab=gnd}
T {phase compensation: npn13G2 Nx=1, its emitter-base
junction from the collector line to db (collector on db).
Its reverse bias falls by 0.25 V when the unit is dumped,
standing in for the Cbc that an on signal cascode adds.
Nx=1 (about 2.2 fF a unit): enough for the phase row
with the load retuned; Nx=2 took half of the line's
capacitance and the tuning range. selft=0: it carries no
current, so it has no self-heating; the four-terminal
form is the one the kit's PCell draws} 190 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RUP w=1.15e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 2 0 {name=l13 lab=up}
C {lab_pin.sym} 100 230 2 0 {name=l14 lab=xp}
T {ballast R_u, 1.15 um x 0.5 um (0.5 um is the kit's
least rppd length), about 173 ohm: 28 mV
at 0.16 mA (about 1 V_T) halves the HBT step
mismatch, since rppd draws only 1.5 %} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 360 0 0 {name=QIP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 360 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 120 330 2 0 {name=l16 lab=xp}
C {lab_pin.sym} 120 390 2 0 {name=l17 lab=ep}
C {lab_pin.sym} 120 360 2 0 {name=l18 lab=gnd}
T {input unit, Nx=1: 28 a side share 4.5 mA,
0.16 mA each (fT about 120 GHz there)} 160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=QSN model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 680 -300 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 720 -330 2 0 {name=l20 lab=cn}
C {lab_pin.sym} 720 -270 2 0 {name=l21 lab=un}
C {lab_pin.sym} 720 -300 2 0 {name=l22 lab=gnd}
T {as QSP} 760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -120 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 680 -120 0 0 {name=l23 lab=db}
C {lab_pin.sym} 720 -150 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 720 -90 2 0 {name=l25 lab=un}
C {lab_pin.sym} 720 -120 2 0 {name=l26 lab=gnd}
T {as QDP} 760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 40 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 680 40 0 0 {name=l27 lab=db}
C {lab_pin.sym} 720 10 2 0 {name=l28 lab=db}
C {lab_pin.sym} 720 70 2 0 {name=l29 lab=cn}
C {lab_pin.sym} 720 40 2 0 {name=l30 lab=gnd}
T {as QCP} 760 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RUN w=1.15e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 2 0 {name=l31 lab=un}
C {lab_pin.sym} 700 230 2 0 {name=l32 lab=xn}
T {as RUP} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 360 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 360 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 720 330 2 0 {name=l34 lab=xn}
C {lab_pin.sym} 720 390 2 0 {name=l35 lab=en}
C {lab_pin.sym} 720 360 2 0 {name=l36 lab=gnd}
T {as QIP} 760 320 0 0 0.2 0.2 {}
