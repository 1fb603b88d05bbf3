v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bomvar: the fine gain stage (a switched bridged-T attenuator)
------------------------------------------------------------
bomvar_fine: the second gain stage, 0 to 2.5 dB in 0.5 dB steps (fine 0 to 5), matched to 100 ohm
differential in every setting. One bridged-T a side: arms RA, RB of 50 ohm from a to m and m to b, a
bridge from a to b and a shunt from mp to mn (so 556 to 116 ohm a side to the virtual ground). The
bridge and the shunt are thermometer-coded fingers of sg13_lv_nmos: fine_en[k] = 1 for fine > k
turns bridge finger Bk off and shunt finger S(k+1) on, so each step is its own finger pair, matched
(bridge R x shunt R = 50^2 a side) at every setting. Bridge and shunt are both wholly channel
resistance, of 2 um fingers at the least length: Ron moves by -20 to +40 % over the corners, but the
two move together, so each setting's loss, set by their ratio, stays (the fine total over the
corners within 0.05 dB; bomvar design, 11). One series bridge a side, not three bits in cascade:
its Ron x C of about 0.3 ps makes every series switch cost both loss and capacitance.
Gates fed through rhigh (about 23 kohm) so that they follow the channel at 24 GHz; every channel at
gnd DC through the arms and RM (H5: the MIMs CB keep a DC-coupled load off them).} -420 -1000 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=P1 lab=ap}
C {ipin.sym} -400 -530 0 0 {name=P2 lab=an}
C {opin.sym} -400 -500 0 0 {name=P3 lab=fp}
C {opin.sym} -400 -470 0 0 {name=P4 lab=fn}
C {ipin.sym} -400 -440 0 0 {name=P5 lab=fine_en[4:0]}
C {iopin.sym} -400 -410 0 0 {name=P6 lab=vddd}
C {iopin.sym} -400 -380 0 0 {name=P7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MIP[4:0]
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -220 -300 0 0 {name=l1 lab=fine_en[4:0]}
C {lab_pin.sym} -180 -330 2 0 {name=l2 lab=vddd}
C {lab_pin.sym} -180 -300 2 0 {name=l3 lab=vddd}
C {lab_pin.sym} -180 -270 2 0 {name=l4 lab=fine_enb[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=MIN[4:0]
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -180 0 0 {name=l5 lab=fine_en[4:0]}
C {lab_pin.sym} -180 -210 2 0 {name=l6 lab=fine_enb[4:0]}
C {lab_pin.sym} -180 -180 2 0 {name=l7 lab=gnd}
C {lab_pin.sym} -180 -150 2 0 {name=l8 lab=gnd}
T {fine_enb: the bridge fingers' gates, at vddd;
the least sizes (they drive 23 kohm and a few
fF; a step settles in about 10 ns)} -120 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 -460 0 0 {name=RGBBP w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -490 2 0 {name=l9 lab=vddd}
C {lab_pin.sym} 220 -430 2 0 {name=l10 lab=gbbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=MBBP
l=0.13u
w=29.69u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 -360 0 0 {name=l11 lab=gbbp}
C {lab_pin.sym} 320 -390 2 0 {name=l12 lab=ap}
C {lab_pin.sym} 320 -330 2 0 {name=l13 lab=bp}
C {lab_pin.sym} 320 -360 2 0 {name=l14 lab=gnd}
T {29.69 um, 14 fingers:
always on: with the others the bridge's 4.5 ohm at fine 0;
alone (fine 5) 21.6 ohm} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 -460 0 0 {name=RGB4P w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -490 2 0 {name=l15 lab=fine_enb[4]}
C {lab_pin.sym} 460 -430 2 0 {name=l16 lab=gb4p}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -360 0 0 {name=MB4P
l=0.13u
w=6.33u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -360 0 0 {name=l17 lab=gb4p}
C {lab_pin.sym} 560 -390 2 0 {name=l18 lab=ap}
C {lab_pin.sym} 560 -330 2 0 {name=l19 lab=bp}
C {lab_pin.sym} 560 -360 2 0 {name=l20 lab=gnd}
T {6.33 um, 3 fingers:
on for fine <= 4} 500 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 -460 0 0 {name=RGB3P w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -490 2 0 {name=l21 lab=fine_enb[3]}
C {lab_pin.sym} 700 -430 2 0 {name=l22 lab=gb3p}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -360 0 0 {name=MB3P
l=0.13u
w=9.04u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -360 0 0 {name=l23 lab=gb3p}
C {lab_pin.sym} 800 -390 2 0 {name=l24 lab=ap}
C {lab_pin.sym} 800 -330 2 0 {name=l25 lab=bp}
C {lab_pin.sym} 800 -360 2 0 {name=l26 lab=gnd}
T {9.04 um, 4 fingers:
on for fine <= 3} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 -460 0 0 {name=RGB2P w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -490 2 0 {name=l27 lab=fine_enb[2]}
C {lab_pin.sym} 940 -430 2 0 {name=l28 lab=gb2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -360 0 0 {name=MB2P
l=0.13u
w=14.23u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 -360 0 0 {name=l29 lab=gb2p}
C {lab_pin.sym} 1040 -390 2 0 {name=l30 lab=ap}
C {lab_pin.sym} 1040 -330 2 0 {name=l31 lab=bp}
C {lab_pin.sym} 1040 -360 2 0 {name=l32 lab=gnd}
T {14.23 um, 7 fingers:
on for fine <= 2} 980 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1180 -460 0 0 {name=RGB1P w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -490 2 0 {name=l33 lab=fine_enb[1]}
C {lab_pin.sym} 1180 -430 2 0 {name=l34 lab=gb1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -360 0 0 {name=MB1P
l=0.13u
w=25.39u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -360 0 0 {name=l35 lab=gb1p}
C {lab_pin.sym} 1280 -390 2 0 {name=l36 lab=ap}
C {lab_pin.sym} 1280 -330 2 0 {name=l37 lab=bp}
C {lab_pin.sym} 1280 -360 2 0 {name=l38 lab=gnd}
T {25.39 um, 13 fingers:
on for fine <= 1} 1220 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 -460 0 0 {name=RGB0P w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -490 2 0 {name=l39 lab=fine_enb[0]}
C {lab_pin.sym} 1420 -430 2 0 {name=l40 lab=gb0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -360 0 0 {name=MB0P
l=0.13u
w=57.52u
ng=29
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -360 0 0 {name=l41 lab=gb0p}
C {lab_pin.sym} 1520 -390 2 0 {name=l42 lab=ap}
C {lab_pin.sym} 1520 -330 2 0 {name=l43 lab=bp}
C {lab_pin.sym} 1520 -360 2 0 {name=l44 lab=gnd}
T {57.52 um, 29 fingers:
on for fine 0 only} 1460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1740 -460 0 0 {name=RAP w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 -490 2 0 {name=l45 lab=ap}
C {lab_pin.sym} 1740 -430 2 0 {name=l46 lab=mp}
C {sg13g2_pr/rppd.sym} 1860 -460 0 0 {name=RBP w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 -490 2 0 {name=l47 lab=mp}
C {lab_pin.sym} 1860 -430 2 0 {name=l48 lab=bp}
C {sg13g2_pr/rhigh.sym} 1980 -460 0 0 {name=RMP w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -490 2 0 {name=l49 lab=mp}
C {lab_pin.sym} 1980 -430 2 0 {name=l50 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2100 -460 0 0 {name=CBP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -490 2 0 {name=l51 lab=bp}
C {lab_pin.sym} 2100 -430 2 0 {name=l52 lab=fp}
T {RA, RB: rppd 4 um x 0.5 um, 50 ohm with its heads, the
bridged-T's arms: rppd moves +-6.5 % over the corners, rsil
+-11.5 %, and the arms set the match (bomvar design, 11)} 1720 -400 0 0 0.2 0.2 {}
T {RM: holds m, and through
the arms a and b, at gnd DC} 1960 -520 0 0 0.2 0.2 {}
T {CB: DC block, 26 um
square, about 1 pF} 2080 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 140 0 0 {name=RGBBN w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 110 2 0 {name=l53 lab=vddd}
C {lab_pin.sym} 220 170 2 0 {name=l54 lab=gbbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MBBN
l=0.13u
w=29.69u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 240 0 0 {name=l55 lab=gbbn}
C {lab_pin.sym} 320 210 2 0 {name=l56 lab=an}
C {lab_pin.sym} 320 270 2 0 {name=l57 lab=bn}
C {lab_pin.sym} 320 240 2 0 {name=l58 lab=gnd}
C {sg13g2_pr/rhigh.sym} 460 140 0 0 {name=RGB4N w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 110 2 0 {name=l59 lab=fine_enb[4]}
C {lab_pin.sym} 460 170 2 0 {name=l60 lab=gb4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 240 0 0 {name=MB4N
l=0.13u
w=6.33u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 240 0 0 {name=l61 lab=gb4n}
C {lab_pin.sym} 560 210 2 0 {name=l62 lab=an}
C {lab_pin.sym} 560 270 2 0 {name=l63 lab=bn}
C {lab_pin.sym} 560 240 2 0 {name=l64 lab=gnd}
C {sg13g2_pr/rhigh.sym} 700 140 0 0 {name=RGB3N w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 110 2 0 {name=l65 lab=fine_enb[3]}
C {lab_pin.sym} 700 170 2 0 {name=l66 lab=gb3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=MB3N
l=0.13u
w=9.04u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 240 0 0 {name=l67 lab=gb3n}
C {lab_pin.sym} 800 210 2 0 {name=l68 lab=an}
C {lab_pin.sym} 800 270 2 0 {name=l69 lab=bn}
C {lab_pin.sym} 800 240 2 0 {name=l70 lab=gnd}
C {sg13g2_pr/rhigh.sym} 940 140 0 0 {name=RGB2N w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 110 2 0 {name=l71 lab=fine_enb[2]}
C {lab_pin.sym} 940 170 2 0 {name=l72 lab=gb2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 240 0 0 {name=MB2N
l=0.13u
w=14.23u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 240 0 0 {name=l73 lab=gb2n}
C {lab_pin.sym} 1040 210 2 0 {name=l74 lab=an}
C {lab_pin.sym} 1040 270 2 0 {name=l75 lab=bn}
C {lab_pin.sym} 1040 240 2 0 {name=l76 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1180 140 0 0 {name=RGB1N w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 110 2 0 {name=l77 lab=fine_enb[1]}
C {lab_pin.sym} 1180 170 2 0 {name=l78 lab=gb1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 240 0 0 {name=MB1N
l=0.13u
w=25.39u
ng=13
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 240 0 0 {name=l79 lab=gb1n}
C {lab_pin.sym} 1280 210 2 0 {name=l80 lab=an}
C {lab_pin.sym} 1280 270 2 0 {name=l81 lab=bn}
C {lab_pin.sym} 1280 240 2 0 {name=l82 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1420 140 0 0 {name=RGB0N w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 110 2 0 {name=l83 lab=fine_enb[0]}
C {lab_pin.sym} 1420 170 2 0 {name=l84 lab=gb0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=MB0N
l=0.13u
w=57.52u
ng=29
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 240 0 0 {name=l85 lab=gb0n}
C {lab_pin.sym} 1520 210 2 0 {name=l86 lab=an}
C {lab_pin.sym} 1520 270 2 0 {name=l87 lab=bn}
C {lab_pin.sym} 1520 240 2 0 {name=l88 lab=gnd}
C {sg13g2_pr/rppd.sym} 1740 140 0 0 {name=RAN w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 110 2 0 {name=l89 lab=an}
C {lab_pin.sym} 1740 170 2 0 {name=l90 lab=mn}
C {sg13g2_pr/rppd.sym} 1860 140 0 0 {name=RBN w=4e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 110 2 0 {name=l91 lab=mn}
C {lab_pin.sym} 1860 170 2 0 {name=l92 lab=bn}
C {sg13g2_pr/rhigh.sym} 1980 140 0 0 {name=RMN w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 110 2 0 {name=l93 lab=mn}
C {lab_pin.sym} 1980 170 2 0 {name=l94 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2100 140 0 0 {name=CBN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 110 2 0 {name=l95 lab=bn}
C {lab_pin.sym} 2100 170 2 0 {name=l96 lab=fn}
T {as the P half} 1720 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 220 600 0 0 {name=RGS0 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 2 0 {name=l97 lab=vddd}
C {lab_pin.sym} 220 630 2 0 {name=l98 lab=gs0}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MS0_0
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 700 0 0 {name=l99 lab=gs0}
C {lab_pin.sym} 320 670 2 0 {name=l100 lab=mp}
C {lab_pin.sym} 320 730 2 0 {name=l101 lab=s0_1}
C {lab_pin.sym} 320 700 2 0 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=MS0_1
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 820 0 0 {name=l103 lab=gs0}
C {lab_pin.sym} 320 790 2 0 {name=l104 lab=s0_1}
C {lab_pin.sym} 320 850 2 0 {name=l105 lab=s0_2}
C {lab_pin.sym} 320 820 2 0 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 940 0 0 {name=MS0_2
l=0.13u
w=1.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 940 0 0 {name=l107 lab=gs0}
C {lab_pin.sym} 320 910 2 0 {name=l108 lab=s0_2}
C {lab_pin.sym} 320 970 2 0 {name=l109 lab=mn}
C {lab_pin.sym} 320 940 2 0 {name=l110 lab=gnd}
T {1.8 um, 1 finger each:
always on: 3 in series, about 1.1 kohm differential,
the 556 ohm a side that matches fine 0's bridge} 260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 460 600 0 0 {name=RGS1 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 570 2 0 {name=l111 lab=fine_en[0]}
C {lab_pin.sym} 460 630 2 0 {name=l112 lab=gs1}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 700 0 0 {name=MS1_0
l=0.13u
w=2.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 700 0 0 {name=l113 lab=gs1}
C {lab_pin.sym} 560 670 2 0 {name=l114 lab=mp}
C {lab_pin.sym} 560 730 2 0 {name=l115 lab=s1_1}
C {lab_pin.sym} 560 700 2 0 {name=l116 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 820 0 0 {name=MS1_1
l=0.13u
w=2.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 820 0 0 {name=l117 lab=gs1}
C {lab_pin.sym} 560 790 2 0 {name=l118 lab=s1_1}
C {lab_pin.sym} 560 850 2 0 {name=l119 lab=s1_2}
C {lab_pin.sym} 560 820 2 0 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 940 0 0 {name=MS1_2
l=0.13u
w=2.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 940 0 0 {name=l121 lab=gs1}
C {lab_pin.sym} 560 910 2 0 {name=l122 lab=s1_2}
C {lab_pin.sym} 560 970 2 0 {name=l123 lab=s1_3}
C {lab_pin.sym} 560 940 2 0 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1060 0 0 {name=MS1_3
l=0.13u
w=2.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1060 0 0 {name=l125 lab=gs1}
C {lab_pin.sym} 560 1030 2 0 {name=l126 lab=s1_3}
C {lab_pin.sym} 560 1090 2 0 {name=l127 lab=s1_4}
C {lab_pin.sym} 560 1060 2 0 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1180 0 0 {name=MS1_4
l=0.13u
w=2.03u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 1180 0 0 {name=l129 lab=gs1}
C {lab_pin.sym} 560 1150 2 0 {name=l130 lab=s1_4}
C {lab_pin.sym} 560 1210 2 0 {name=l131 lab=mn}
C {lab_pin.sym} 560 1180 2 0 {name=l132 lab=gnd}
T {2.03 um, 1 finger each:
on for fine >= 1: 5 in series} 500 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 600 0 0 {name=RGS2 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 2 0 {name=l133 lab=fine_en[1]}
C {lab_pin.sym} 700 630 2 0 {name=l134 lab=gs2}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=MS2_0
l=0.13u
w=2.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 700 0 0 {name=l135 lab=gs2}
C {lab_pin.sym} 800 670 2 0 {name=l136 lab=mp}
C {lab_pin.sym} 800 730 2 0 {name=l137 lab=s2_1}
C {lab_pin.sym} 800 700 2 0 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 820 0 0 {name=MS2_1
l=0.13u
w=2.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 820 0 0 {name=l139 lab=gs2}
C {lab_pin.sym} 800 790 2 0 {name=l140 lab=s2_1}
C {lab_pin.sym} 800 850 2 0 {name=l141 lab=s2_2}
C {lab_pin.sym} 800 820 2 0 {name=l142 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 940 0 0 {name=MS2_2
l=0.13u
w=2.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 940 0 0 {name=l143 lab=gs2}
C {lab_pin.sym} 800 910 2 0 {name=l144 lab=s2_2}
C {lab_pin.sym} 800 970 2 0 {name=l145 lab=s2_3}
C {lab_pin.sym} 800 940 2 0 {name=l146 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1060 0 0 {name=MS2_3
l=0.13u
w=2.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1060 0 0 {name=l147 lab=gs2}
C {lab_pin.sym} 800 1030 2 0 {name=l148 lab=s2_3}
C {lab_pin.sym} 800 1090 2 0 {name=l149 lab=s2_4}
C {lab_pin.sym} 800 1060 2 0 {name=l150 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1180 0 0 {name=MS2_4
l=0.13u
w=2.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 1180 0 0 {name=l151 lab=gs2}
C {lab_pin.sym} 800 1150 2 0 {name=l152 lab=s2_4}
C {lab_pin.sym} 800 1210 2 0 {name=l153 lab=mn}
C {lab_pin.sym} 800 1180 2 0 {name=l154 lab=gnd}
T {2.13 um, 1 finger each:
on for fine >= 2: 5 in series} 740 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 940 600 0 0 {name=RGS3 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 570 2 0 {name=l155 lab=fine_en[2]}
C {lab_pin.sym} 940 630 2 0 {name=l156 lab=gs3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 700 0 0 {name=MS3_0
l=0.13u
w=1.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 700 0 0 {name=l157 lab=gs3}
C {lab_pin.sym} 1040 670 2 0 {name=l158 lab=mp}
C {lab_pin.sym} 1040 730 2 0 {name=l159 lab=s3_1}
C {lab_pin.sym} 1040 700 2 0 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 820 0 0 {name=MS3_1
l=0.13u
w=1.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 820 0 0 {name=l161 lab=gs3}
C {lab_pin.sym} 1040 790 2 0 {name=l162 lab=s3_1}
C {lab_pin.sym} 1040 850 2 0 {name=l163 lab=s3_2}
C {lab_pin.sym} 1040 820 2 0 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 940 0 0 {name=MS3_2
l=0.13u
w=1.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 940 0 0 {name=l165 lab=gs3}
C {lab_pin.sym} 1040 910 2 0 {name=l166 lab=s3_2}
C {lab_pin.sym} 1040 970 2 0 {name=l167 lab=s3_3}
C {lab_pin.sym} 1040 940 2 0 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1060 0 0 {name=MS3_3
l=0.13u
w=1.83u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1000 1060 0 0 {name=l169 lab=gs3}
C {lab_pin.sym} 1040 1030 2 0 {name=l170 lab=s3_3}
C {lab_pin.sym} 1040 1090 2 0 {name=l171 lab=mn}
C {lab_pin.sym} 1040 1060 2 0 {name=l172 lab=gnd}
T {1.83 um, 1 finger each:
on for fine >= 3: 4 in series} 980 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1180 600 0 0 {name=RGS4 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 570 2 0 {name=l173 lab=fine_en[3]}
C {lab_pin.sym} 1180 630 2 0 {name=l174 lab=gs4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 700 0 0 {name=MS4_0
l=0.13u
w=1.93u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 700 0 0 {name=l175 lab=gs4}
C {lab_pin.sym} 1280 670 2 0 {name=l176 lab=mp}
C {lab_pin.sym} 1280 730 2 0 {name=l177 lab=s4_1}
C {lab_pin.sym} 1280 700 2 0 {name=l178 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 820 0 0 {name=MS4_1
l=0.13u
w=1.93u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 820 0 0 {name=l179 lab=gs4}
C {lab_pin.sym} 1280 790 2 0 {name=l180 lab=s4_1}
C {lab_pin.sym} 1280 850 2 0 {name=l181 lab=s4_2}
C {lab_pin.sym} 1280 820 2 0 {name=l182 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 940 0 0 {name=MS4_2
l=0.13u
w=1.93u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 940 0 0 {name=l183 lab=gs4}
C {lab_pin.sym} 1280 910 2 0 {name=l184 lab=s4_2}
C {lab_pin.sym} 1280 970 2 0 {name=l185 lab=s4_3}
C {lab_pin.sym} 1280 940 2 0 {name=l186 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1060 0 0 {name=MS4_3
l=0.13u
w=1.93u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1060 0 0 {name=l187 lab=gs4}
C {lab_pin.sym} 1280 1030 2 0 {name=l188 lab=s4_3}
C {lab_pin.sym} 1280 1090 2 0 {name=l189 lab=mn}
C {lab_pin.sym} 1280 1060 2 0 {name=l190 lab=gnd}
T {1.93 um, 1 finger each:
on for fine >= 4: 4 in series} 1220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 600 0 0 {name=RGS5 w=0.5e-6 l=7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 570 2 0 {name=l191 lab=fine_en[4]}
C {lab_pin.sym} 1420 630 2 0 {name=l192 lab=gs5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MS5_0
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 700 0 0 {name=l193 lab=gs5}
C {lab_pin.sym} 1520 670 2 0 {name=l194 lab=mp}
C {lab_pin.sym} 1520 730 2 0 {name=l195 lab=s5_1}
C {lab_pin.sym} 1520 700 2 0 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 820 0 0 {name=MS5_1
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 820 0 0 {name=l197 lab=gs5}
C {lab_pin.sym} 1520 790 2 0 {name=l198 lab=s5_1}
C {lab_pin.sym} 1520 850 2 0 {name=l199 lab=s5_2}
C {lab_pin.sym} 1520 820 2 0 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 940 0 0 {name=MS5_2
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 940 0 0 {name=l201 lab=gs5}
C {lab_pin.sym} 1520 910 2 0 {name=l202 lab=s5_2}
C {lab_pin.sym} 1520 970 2 0 {name=l203 lab=s5_3}
C {lab_pin.sym} 1520 940 2 0 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1060 0 0 {name=MS5_3
l=0.13u
w=2.02u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1060 0 0 {name=l205 lab=gs5}
C {lab_pin.sym} 1520 1030 2 0 {name=l206 lab=s5_3}
C {lab_pin.sym} 1520 1090 2 0 {name=l207 lab=mn}
C {lab_pin.sym} 1520 1060 2 0 {name=l208 lab=gnd}
T {2.02 um, 1 finger each:
on for fine 5: 4 in series} 1460 1140 0 0 0.2 0.2 {}
T {The shunt, between mp and mn: stacks of single 2 um fingers, the bridge's finger width, so that their Ron
follows the bridge's over the corners (a narrow or long finger does not, by 5 to 19 %; bomvar design, 11)} 300 600 0 0 0.2 0.2 {}
