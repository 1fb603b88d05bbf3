v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bomvar: the drawn core (input stage and steering array)
------------------------------------------------------------
bomvar_core: the drawn core. Input stage (2 x 28 npn13G2 units) and the steering array.
Bit map, stated once for sig_en, dump_en, sb and db: bit 0 = 8 units, bit 1 = 6, bit 2 = 4, bit 3 = 3,
bit 4 = 2; code k puts bits 0 .. k-1 on the dump path. Every unit is its own instance (a vector
instance expands to one device per unit), never m=, since m copies share one mismatch draw.} -200 -620 0 0 0.3 0.3 {}
T {Dummy slices at both ends of each row are drawn in the layout with every pin on gnd; they are
not in this schematic, since LVS drops shorted dummies and an HBT at zero current stalls the
simulator's self-heating (design failures, 3 and 4).} -200 -700 0 0 0.25 0.25 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -410 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=ep}
C {iopin.sym} -400 -350 0 0 {name=p4 lab=en}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=cp}
C {iopin.sym} -400 -290 0 0 {name=p6 lab=cn}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=vdd}
C {ipin.sym} -400 -230 0 0 {name=p8 lab=sb[4:0]}
C {ipin.sym} -400 -200 0 0 {name=p9 lab=db[4:0]}
C {ipin.sym} -400 -170 0 0 {name=p10 lab=vb_on}
C {ipin.sym} -400 -140 0 0 {name=p11 lab=vb_off}
C {iopin.sym} -400 -110 0 0 {name=p12 lab=gnd}
C {bomvar_slice.sym} 0 0 0 0 {name=XS0[7:0]}
C {lab_pin.sym} -120 -120 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -120 -100 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -120 -80 0 0 {name=l3 lab=ep}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=en}
C {lab_pin.sym} -120 -40 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -120 -20 0 0 {name=l6 lab=xn}
C {lab_pin.sym} 120 -120 2 0 {name=l7 lab=cp}
C {lab_pin.sym} 120 -100 2 0 {name=l8 lab=cn}
C {lab_pin.sym} 120 -80 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -60 2 0 {name=l10 lab=sb[0]}
C {lab_pin.sym} 120 -40 2 0 {name=l11 lab=db[0]}
C {lab_pin.sym} 120 -20 2 0 {name=l12 lab=gnd}
T {segment 0: 8 units (bit 0, 0.286 of the tail)} -100 150 0 0 0.2 0.2 {}
C {bomvar_slice.sym} 520 0 0 0 {name=XS1[5:0]}
C {lab_pin.sym} 400 -120 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 400 -100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 400 -80 0 0 {name=l15 lab=ep}
C {lab_pin.sym} 400 -60 0 0 {name=l16 lab=en}
C {lab_pin.sym} 400 -40 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 400 -20 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 640 -120 2 0 {name=l19 lab=cp}
C {lab_pin.sym} 640 -100 2 0 {name=l20 lab=cn}
C {lab_pin.sym} 640 -80 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 640 -60 2 0 {name=l22 lab=sb[1]}
C {lab_pin.sym} 640 -40 2 0 {name=l23 lab=db[1]}
C {lab_pin.sym} 640 -20 2 0 {name=l24 lab=gnd}
T {segment 1: 6 units (bit 1, 0.214)} 420 150 0 0 0.2 0.2 {}
C {bomvar_slice.sym} 1040 0 0 0 {name=XS2[3:0]}
C {lab_pin.sym} 920 -120 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 920 -100 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 920 -80 0 0 {name=l27 lab=ep}
C {lab_pin.sym} 920 -60 0 0 {name=l28 lab=en}
C {lab_pin.sym} 920 -40 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 920 -20 0 0 {name=l30 lab=xn}
C {lab_pin.sym} 1160 -120 2 0 {name=l31 lab=cp}
C {lab_pin.sym} 1160 -100 2 0 {name=l32 lab=cn}
C {lab_pin.sym} 1160 -80 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1160 -60 2 0 {name=l34 lab=sb[2]}
C {lab_pin.sym} 1160 -40 2 0 {name=l35 lab=db[2]}
C {lab_pin.sym} 1160 -20 2 0 {name=l36 lab=gnd}
T {segment 2: 4 units (bit 2, 0.143)} 940 150 0 0 0.2 0.2 {}
C {bomvar_slice.sym} 1560 0 0 0 {name=XS3[2:0]}
C {lab_pin.sym} 1440 -120 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1440 -100 0 0 {name=l38 lab=inn}
C {lab_pin.sym} 1440 -80 0 0 {name=l39 lab=ep}
C {lab_pin.sym} 1440 -60 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1440 -40 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 1440 -20 0 0 {name=l42 lab=xn}
C {lab_pin.sym} 1680 -120 2 0 {name=l43 lab=cp}
C {lab_pin.sym} 1680 -100 2 0 {name=l44 lab=cn}
C {lab_pin.sym} 1680 -80 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1680 -60 2 0 {name=l46 lab=sb[3]}
C {lab_pin.sym} 1680 -40 2 0 {name=l47 lab=db[3]}
C {lab_pin.sym} 1680 -20 2 0 {name=l48 lab=gnd}
T {segment 3: 3 units (bit 3, 0.107)} 1460 150 0 0 0.2 0.2 {}
C {bomvar_slice.sym} 0 420 0 0 {name=XS4[1:0]}
C {lab_pin.sym} -120 300 0 0 {name=l49 lab=inp}
C {lab_pin.sym} -120 320 0 0 {name=l50 lab=inn}
C {lab_pin.sym} -120 340 0 0 {name=l51 lab=ep}
C {lab_pin.sym} -120 360 0 0 {name=l52 lab=en}
C {lab_pin.sym} -120 380 0 0 {name=l53 lab=xp}
C {lab_pin.sym} -120 400 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 120 300 2 0 {name=l55 lab=cp}
C {lab_pin.sym} 120 320 2 0 {name=l56 lab=cn}
C {lab_pin.sym} 120 340 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 120 360 2 0 {name=l58 lab=sb[4]}
C {lab_pin.sym} 120 380 2 0 {name=l59 lab=db[4]}
C {lab_pin.sym} 120 400 2 0 {name=l60 lab=gnd}
T {segment 4: 2 units (bit 4, 0.071)} -100 570 0 0 0.2 0.2 {}
C {bomvar_slice.sym} 520 420 0 0 {name=XSF[4:0]}
C {lab_pin.sym} 400 300 0 0 {name=l61 lab=inp}
C {lab_pin.sym} 400 320 0 0 {name=l62 lab=inn}
C {lab_pin.sym} 400 340 0 0 {name=l63 lab=ep}
C {lab_pin.sym} 400 360 0 0 {name=l64 lab=en}
C {lab_pin.sym} 400 380 0 0 {name=l65 lab=xp}
C {lab_pin.sym} 400 400 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 640 300 2 0 {name=l67 lab=cp}
C {lab_pin.sym} 640 320 2 0 {name=l68 lab=cn}
C {lab_pin.sym} 640 340 2 0 {name=l69 lab=vdd}
C {lab_pin.sym} 640 360 2 0 {name=l70 lab=vb_on}
C {lab_pin.sym} 640 380 2 0 {name=l71 lab=vb_off}
C {lab_pin.sym} 640 400 2 0 {name=l72 lab=gnd}
T {fixed share: 5 units (0.179), signal base at vb_on and dump base at vb_off for ever, so its slices match the others} 420 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=CBS[4:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 470 2 0 {name=l901 lab=sb[4:0]}
C {lab_pin.sym} 1200 530 2 0 {name=l902 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CBD[4:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 2 0 {name=l903 lab=db[4:0]}
C {lab_pin.sym} 1400 530 2 0 {name=l904 lab=gnd}
T {one MIM bypass per base net, 18 um square,
about 0.5 pF: 13 ohm at 24 GHz. P and N share
each base net, so the differential base currents
cancel there and the MIM sees common mode only} 1180 580 0 0 0.2 0.2 {}
