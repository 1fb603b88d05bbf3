v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bomvar: the output buffer (differential emitter follower)
------------------------------------------------------------
bomvar_buffer: differential emitter follower, 1.5 mA a side (the specification's current),
into the floating 100 ohm output through MIM DC blocks, so no port can pull the emitters at DC.
The DC blocks' far plates (op, on), the cell's outputs, land on the series spirals of the output's
step-up to 100 ohm (bomvar_stepup, spice/passives.spice), whose shunt C is the fine stage's input.} -200 -420 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=cp}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=cn}
C {opin.sym} -300 -90 0 0 {name=p8 lab=op}
C {opin.sym} -300 -60 0 0 {name=p9 lab=on}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vbuf}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RBP w=7.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 2 0 {name=l1 lab=cp}
C {lab_pin.sym} 0 -170 2 0 {name=l2 lab=bp}
T {base stopper, 7.5 um x 0.5 um (the kit's least length; the
squares of 6 um x 0.4 um), about 29 ohm: damps the
follower's negative input resistance} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -40 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 20 -70 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -10 2 0 {name=l5 lab=fp}
C {lab_pin.sym} 20 -40 2 0 {name=l6 lab=gnd}
T {follower, Nx=2: 1.5 mA, fT near its peak,
its input loads cp with about 10 fF} 60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QKP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=vbuf}
C {lab_pin.sym} 20 90 2 0 {name=l8 lab=fp}
C {lab_pin.sym} 20 150 2 0 {name=l9 lab=gnd}
C {lab_pin.sym} 20 120 2 0 {name=l10 lab=gnd}
T {sink, Nx=8 at the bias cell's unit density
(vbuf): about 1.5 mA} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CBP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 2 0 {name=l11 lab=fp}
C {lab_pin.sym} 0 310 2 0 {name=l12 lab=op}
T {DC block, 26 um square, about 1 pF:
7 ohm at 24 GHz in series with 50 ohm} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RBN w=7.5e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 2 0 {name=l13 lab=cn}
C {lab_pin.sym} 500 -170 2 0 {name=l14 lab=bn}
T {as RBP} 560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -40 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 480 -40 0 0 {name=l15 lab=bn}
C {lab_pin.sym} 520 -70 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 520 -10 2 0 {name=l17 lab=fn}
C {lab_pin.sym} 520 -40 2 0 {name=l18 lab=gnd}
T {as QFP} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 120 0 0 {name=QKN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 480 120 0 0 {name=l19 lab=vbuf}
C {lab_pin.sym} 520 90 2 0 {name=l20 lab=fn}
C {lab_pin.sym} 520 150 2 0 {name=l21 lab=gnd}
C {lab_pin.sym} 520 120 2 0 {name=l22 lab=gnd}
T {as QKP} 560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 280 0 0 {name=CBN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 250 2 0 {name=l23 lab=fn}
C {lab_pin.sym} 500 310 2 0 {name=l24 lab=on}
T {as CBP} 560 250 0 0 0.2 0.2 {}
