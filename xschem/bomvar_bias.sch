v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bomvar_bias: fed from iref (180 uA from the bench). QREF is one input unit at the input units'
current, so vbias sets 0.16 mA in each of them through the balun centre tap; the cascode rails
vb_on and vb_off hang from vdd on one mirrored unit current, held by MIM reservoirs.} -200 -520 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -370 0 0 {name=p2 lab=vbias}
C {opin.sym} -300 -340 0 0 {name=p3 lab=vb_on}
C {opin.sym} -300 -310 0 0 {name=p4 lab=vb_off}
C {opin.sym} -300 -280 0 0 {name=p5 lab=vbuf}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbias}
C {lab_pin.sym} 20 -30 2 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=eref}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=gnd}
T {reference, Nx=1 like an input unit, at iref:
its Vbe is the one each input unit needs} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 160 0 0 {name=RREF w=2e-6 l=1e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 2 0 {name=l5 lab=eref}
C {lab_pin.sym} 0 190 2 0 {name=l6 lab=gnd}
T {rsil, about 8 ohm: the DC resistance of Le (0.3 ohm)
seen by one unit of 28, so the mirror keeps its ratio} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=QBH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -200 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 320 -230 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 320 -170 2 0 {name=l9 lab=vbias}
C {lab_pin.sym} 320 -200 2 0 {name=l10 lab=gnd}
T {beta helper: feeds the 56 input bases (15 uA)
so that iref is not robbed of it} 360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RPD w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 2 0 {name=l11 lab=vbias}
C {lab_pin.sym} 300 30 2 0 {name=l12 lab=gnd}
T {helper's pull-down, about 23 kohm: 37 uA
keeps it on when the bases draw little} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=CVB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 130 2 0 {name=l13 lab=vbias}
C {lab_pin.sym} 300 190 2 0 {name=l14 lab=gnd}
T {vbias bypass, about 1.3 pF} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -240 0 0 {name=RX w=1e-6 l=0.45e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -270 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 700 -210 2 0 {name=l16 lab=vb_on}
T {about 186 ohm: V_x = 34 mV at 0.18 mA, so
vb_on sits just under vdd (plan: 0 to 50 mV)} 760 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=ROFF w=1e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 2 0 {name=l17 lab=vb_on}
C {lab_pin.sym} 700 -70 2 0 {name=l18 lab=vb_off}
T {about 1.55 kohm: 0.28 V at 0.18 mA, so an off
cascode carries under 1e-3 of an on one at 85 C} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=QVB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680 60 0 0 {name=l19 lab=vbias}
C {lab_pin.sym} 720 30 2 0 {name=l20 lab=vb_off}
C {lab_pin.sym} 720 90 2 0 {name=l21 lab=evb}
C {lab_pin.sym} 720 60 2 0 {name=l22 lab=gnd}
T {rail sink, Nx=1 at vbias: one unit current} 760 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 200 0 0 {name=RVB w=2e-6 l=1e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 2 0 {name=l23 lab=evb}
C {lab_pin.sym} 700 230 2 0 {name=l24 lab=gnd}
T {as RREF} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CON model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 2 0 {name=l25 lab=vb_on}
C {lab_pin.sym} 1100 -170 2 0 {name=l26 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1250 -200 0 0 {name=COFF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -230 2 0 {name=l27 lab=vb_off}
C {lab_pin.sym} 1250 -170 2 0 {name=l28 lab=gnd}
T {reservoirs, 80 um square, about 9.6 pF each: 20 times
one switched base net (0.5 pF), since the sequencer
moves one segment at a time (review R7)} 1080 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RBF w=1e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 2 0 {name=l29 lab=vbias}
C {lab_pin.sym} 1100 130 2 0 {name=l30 lab=vbuf}
C {sg13g2_pr/cap_cmim.sym} 1250 100 0 0 {name=CBF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 70 2 0 {name=l31 lab=vbuf}
C {lab_pin.sym} 1250 130 2 0 {name=l32 lab=gnd}
T {vbuf: vbias through about 225 ohm and 1.3 pF,
so the output sinks do not ring into the input bias} 1080 170 0 0 0.2 0.2 {}
