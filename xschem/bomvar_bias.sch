v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bomvar: the bias cell (reference, input bias, cascode rails, buffer bias)
------------------------------------------------------------
bomvar_bias: iref (the chip's PMOS mirror) into QREF's collector. The pin sits at one Vbe,
QH's: QH senses it and, through the PMOS mirror MH1/MH2, drives vbias until QREF takes iref,
so the 57 bases on vbias are fed from vdd, not from the pin. vbias sets each input unit at
QREF's current through the balun centre tap; vb_on and vb_off hang from vdd on one mirrored
unit current, held by MIM reservoirs.} -200 -560 0 0 0.3 0.3 {}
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
its Vbe is the one each input unit needs;
Vce = the pin, one Vbe} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 160 0 0 {name=RREF w=2e-6 l=4.5e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 2 0 {name=l5 lab=eref}
C {lab_pin.sym} 0 190 2 0 {name=l6 lab=gnd}
T {rsil, about 20 ohm: Le's 0.3 ohm and the drawn emitter
line's (about 0.3 ohm at its port) seen by one unit of 28,
so each input unit runs at iref (4.8 mA a side at tt)} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RPD w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 2 0 {name=l11 lab=vbias}
C {lab_pin.sym} 300 30 2 0 {name=l12 lab=gnd}
T {vbias pull-down, about 23 kohm: 37 uA keeps MH2
sourcing when the bases draw little} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=CVB model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 130 2 0 {name=l13 lab=vbias}
C {lab_pin.sym} 300 190 2 0 {name=l14 lab=gnd}
T {vbias bypass, about 1.3 pF} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -240 0 0 {name=RX w=1.1e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -270 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 700 -210 2 0 {name=l16 lab=vb_on}
T {1.1 um x 0.5 um (0.5 um, the kit's least length; the squares of
1 um x 0.45 um), about 186 ohm: V_x = 34 mV at 0.18 mA, so
vb_on sits just under vdd (bomvar design, 1, headroom: 0 to 50 mV)} 760 -270 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rsil.sym} 700 200 0 0 {name=RVB w=2e-6 l=4.5e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 2 0 {name=l23 lab=evb}
C {lab_pin.sym} 700 230 2 0 {name=l24 lab=gnd}
T {as RREF} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=CON model=cap_cmim w=80e-6 l=40e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1100 -230 2 0 {name=l25 lab=vb_on}
C {lab_pin.sym} 1100 -170 2 0 {name=l26 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1250 -200 0 0 {name=COFF model=cap_cmim w=80e-6 l=40e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1250 -230 2 0 {name=l27 lab=vb_off}
C {lab_pin.sym} 1250 -170 2 0 {name=l28 lab=gnd}
T {reservoirs, two 80 um x 40 um each (a MIM is at most 5625 um2, MIM.g),
about 9.6 pF each: 20 times
one switched base net (0.5 pF), since the sequencer
moves one segment at a time} 1080 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=RBF w=1e-6 l=0.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 2 0 {name=l29 lab=vbias}
C {lab_pin.sym} 1100 130 2 0 {name=l30 lab=vbuf}
C {sg13g2_pr/cap_cmim.sym} 1250 100 0 0 {name=CBF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 70 2 0 {name=l31 lab=vbuf}
C {lab_pin.sym} 1250 130 2 0 {name=l32 lab=gnd}
T {vbuf: vbias through about 225 ohm and 1.3 pF,
so the output sinks do not ring into the input bias} 1080 170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -260 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -260 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 320 -290 2 0 {name=l34 lab=hd}
C {lab_pin.sym} 320 -230 2 0 {name=l35 lab=eh}
C {lab_pin.sym} 320 -260 2 0 {name=l36 lab=gnd}
T {helper sense, Nx=1 at about 50 uA: the pin sits at its
Vbe plus 50 mV on RH; only its 0.1 uA base current is
taken from iref} 360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -400 0 0 {name=RH w=1e-6 l=3.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -430 2 0 {name=l47 lab=eh}
C {lab_pin.sym} 700 -370 2 0 {name=l48 lab=gnd}
T {degeneration, about 1 kohm: QH's gm to 0.7 mS, so
CC holds the loop with margin} 760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=MH1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -440 0 0 {name=l37 lab=hd}
C {lab_pin.sym} 320 -470 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 320 -410 2 0 {name=l39 lab=hd}
C {lab_pin.sym} 320 -440 2 0 {name=l40 lab=vdd}
T {mirror diode, 20u/1u: at slow_cold its Vsg (1.03 V)
leaves QH 0.35 V of Vce, its base-collector junction
0.47 V forward at -20 C, nA short of conducting} 360 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -440 0 0 {name=MH2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -440 0 0 {name=l41 lab=hd}
C {lab_pin.sym} 520 -470 2 0 {name=l42 lab=vdd}
C {lab_pin.sym} 520 -410 2 0 {name=l43 lab=vbias}
C {lab_pin.sym} 520 -440 2 0 {name=l44 lab=vdd}
T {1:1, sources the bases' 20 uA and RPD's 37 uA} 560 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -330 2 0 {name=l45 lab=iref}
C {lab_pin.sym} 500 -270 2 0 {name=l46 lab=vbias}
T {loop compensation, 40 um square, about 2.4 pF across QREF
(Miller): the loop crosses at 27 to 47 MHz, well under vbias's
second pole, gm(QREF) / C(vbias): 64 deg of phase margin or more} 560 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -260 0 0 {name=RST w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -290 2 0 {name=l49 lab=iref}
C {lab_pin.sym} 700 -230 2 0 {name=l50 lab=vbias}
T {start, about 23 kohm pin to vbias: a DC path that
leaves the loop no all-off state, so the operating
point converges directly; 1 uA (27 mV across it)} 760 -280 0 0 0.2 0.2 {}
