v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=P1 lab=sig_en[4:0]}
C {ipin.sym} -400 -570 0 0 {name=P2 lab=dump_en[4:0]}
C {opin.sym} -400 -540 0 0 {name=P3 lab=sb[4:0]}
C {opin.sym} -400 -510 0 0 {name=P4 lab=db[4:0]}
C {iopin.sym} -400 -480 0 0 {name=P5 lab=vb_on}
C {iopin.sym} -400 -450 0 0 {name=P6 lab=vb_off}
C {iopin.sym} -400 -420 0 0 {name=P7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=P8 lab=vddd}
C {iopin.sym} -400 -360 0 0 {name=P9 lab=gnd}
T {vddd: the inputs' domain, a port only; nothing here draws from it} -420 -300 0 0 0.25 0.25 {}
T {bomvar_switch: cascode base selectors, 5 segments (one vector instance a row)} -420 -900 0 0 0.4 0.4 {}
T {sb[i] = vb_on iff sig_en[i];  db[i] = vb_on iff dump_en[i] | ~sig_en[i]  (invariant made here, on the vdd side)} -420 -860 0 0 0.3 0.3 {}
T {vddd off: shifters read 0 -> sb at vb_off, db at vb_on (all segments dumped, code 5)} -420 -830 0 0 0.3 0.3 {}
T {Break-before-make: each selector gate is a NAND of a level and its delayed copy (feed-forward,
no latch): a selector turns off at once and on only after the slow inverter's delay} -420 -770 0 0 0.3 0.3 {}
T {Static vdd current only in a ratioed shifter whose input is 1 (0.6-0.9 uA each, 10 at most)} -420 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MNS[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -60 -600 -20 -600 {lab=sig_en[4:0]}
C {lab_pin.sym} -60 -600 0 0 {name=p1 sig_type=std_logic lab=sig_en[4:0]}
N 20 -600 60 -600 {lab=gnd}
C {lab_pin.sym} 60 -600 2 0 {name=p2 sig_type=std_logic lab=gnd}
N 20 -630 20 -650 {lab=ssb[4:0]}
C {lab_pin.sym} 20 -650 1 0 {name=p3 sig_type=std_logic lab=ssb[4:0]}
N 20 -570 20 -550 {lab=gnd}
C {lab_pin.sym} 20 -550 3 0 {name=p4 sig_type=std_logic lab=gnd}
T {shifter pull-down: 8 uA at 1.08 V, -20 C,} 110 -640 0 0 0.2 0.2 {layer=4}
T {over 10x the pull-up: ssb low < 5 mV;} 110 -624 0 0 0.2 0.2 {layer=4}
T {trips at 0.54-0.72 V in} 110 -608 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPS[4:0]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -60 -400 -20 -400 {lab=gnd}
C {lab_pin.sym} -60 -400 0 0 {name=p5 sig_type=std_logic lab=gnd}
N 20 -400 60 -400 {lab=vdd}
C {lab_pin.sym} 60 -400 2 0 {name=p6 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=ssb[4:0]}
C {lab_pin.sym} 20 -350 3 0 {name=p7 sig_type=std_logic lab=ssb[4:0]}
N 20 -430 20 -450 {lab=vdd}
C {lab_pin.sym} 20 -450 1 0 {name=p8 sig_type=std_logic lab=vdd}
T {weak pull-up, always on: 0.6-0.9 uA} 110 -440 0 0 0.2 0.2 {layer=4}
T {(ss..ff), drawn only while sig_en = 1;} 110 -424 0 0 0.2 0.2 {layer=4}
T {holds ssb at vdd with vddd off} 110 -408 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MND[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -60 -200 -20 -200 {lab=dump_en[4:0]}
C {lab_pin.sym} -60 -200 0 0 {name=p9 sig_type=std_logic lab=dump_en[4:0]}
N 20 -200 60 -200 {lab=gnd}
C {lab_pin.sym} 60 -200 2 0 {name=p10 sig_type=std_logic lab=gnd}
N 20 -230 20 -250 {lab=dsb[4:0]}
C {lab_pin.sym} 20 -250 1 0 {name=p11 sig_type=std_logic lab=dsb[4:0]}
N 20 -170 20 -150 {lab=gnd}
C {lab_pin.sym} 20 -150 3 0 {name=p12 sig_type=std_logic lab=gnd}
T {as MNS, for dump_en} 110 -240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD[4:0]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -60 0 -20 0 {lab=gnd}
C {lab_pin.sym} -60 0 0 0 {name=p13 sig_type=std_logic lab=gnd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 2 0 {name=p14 sig_type=std_logic lab=vdd}
N 20 30 20 50 {lab=dsb[4:0]}
C {lab_pin.sym} 20 50 3 0 {name=p15 sig_type=std_logic lab=dsb[4:0]}
N 20 -30 20 -50 {lab=vdd}
C {lab_pin.sym} 20 -50 1 0 {name=p16 sig_type=std_logic lab=vdd}
T {as MPS; dsb at vdd with vddd off} 110 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -600 0 0 {name=MP1[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 480 -600 520 -600 {lab=ssb[4:0]}
C {lab_pin.sym} 480 -600 0 0 {name=p17 sig_type=std_logic lab=ssb[4:0]}
N 560 -600 600 -600 {lab=vdd}
C {lab_pin.sym} 600 -600 2 0 {name=p18 sig_type=std_logic lab=vdd}
N 560 -570 560 -550 {lab=s[4:0]}
C {lab_pin.sym} 560 -550 3 0 {name=p19 sig_type=std_logic lab=s[4:0]}
N 560 -630 560 -650 {lab=vdd}
C {lab_pin.sym} 560 -650 1 0 {name=p20 sig_type=std_logic lab=vdd}
T {INV1: s = sig_en at vdd level;} 650 -640 0 0 0.2 0.2 {layer=4}
T {small: the only load on the weak shifter} 650 -624 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -400 0 0 {name=MN1[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 480 -400 520 -400 {lab=ssb[4:0]}
C {lab_pin.sym} 480 -400 0 0 {name=p21 sig_type=std_logic lab=ssb[4:0]}
N 560 -400 600 -400 {lab=gnd}
C {lab_pin.sym} 600 -400 2 0 {name=p22 sig_type=std_logic lab=gnd}
N 560 -430 560 -450 {lab=s[4:0]}
C {lab_pin.sym} 560 -450 1 0 {name=p23 sig_type=std_logic lab=s[4:0]}
N 560 -370 560 -350 {lab=gnd}
C {lab_pin.sym} 560 -350 3 0 {name=p24 sig_type=std_logic lab=gnd}
T {INV1 pull-down} 650 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -200 0 0 {name=MP2[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 480 -200 520 -200 {lab=s[4:0]}
C {lab_pin.sym} 480 -200 0 0 {name=p25 sig_type=std_logic lab=s[4:0]}
N 560 -200 600 -200 {lab=vdd}
C {lab_pin.sym} 600 -200 2 0 {name=p26 sig_type=std_logic lab=vdd}
N 560 -170 560 -150 {lab=sn[4:0]}
C {lab_pin.sym} 560 -150 3 0 {name=p27 sig_type=std_logic lab=sn[4:0]}
N 560 -230 560 -250 {lab=vdd}
C {lab_pin.sym} 560 -250 1 0 {name=p28 sig_type=std_logic lab=vdd}
T {INV2: sn = ~s, strong complement} 650 -240 0 0 0.2 0.2 {layer=4}
T {for the sb break-before-make pair} 650 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=MN2[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 480 0 520 0 {lab=s[4:0]}
C {lab_pin.sym} 480 0 0 0 {name=p29 sig_type=std_logic lab=s[4:0]}
N 560 0 600 0 {lab=gnd}
C {lab_pin.sym} 600 0 2 0 {name=p30 sig_type=std_logic lab=gnd}
N 560 -30 560 -50 {lab=sn[4:0]}
C {lab_pin.sym} 560 -50 1 0 {name=p31 sig_type=std_logic lab=sn[4:0]}
N 560 30 560 50 {lab=gnd}
C {lab_pin.sym} 560 50 3 0 {name=p32 sig_type=std_logic lab=gnd}
T {INV2 pull-down} 650 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -600 0 0 {name=MPXA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -600 1060 -600 {lab=dsb[4:0]}
C {lab_pin.sym} 1020 -600 0 0 {name=p33 sig_type=std_logic lab=dsb[4:0]}
N 1100 -600 1140 -600 {lab=vdd}
C {lab_pin.sym} 1140 -600 2 0 {name=p34 sig_type=std_logic lab=vdd}
N 1100 -570 1100 -550 {lab=dx[4:0]}
C {lab_pin.sym} 1100 -550 3 0 {name=p35 sig_type=std_logic lab=dx[4:0]}
N 1100 -630 1100 -650 {lab=vdd}
C {lab_pin.sym} 1100 -650 1 0 {name=p36 sig_type=std_logic lab=vdd}
T {NAND(dsb, s) = dump | ~sig: the invariant.} 1190 -640 0 0 0.2 0.2 {layer=4}
T {db leaves vb_on only for sig=1, dump=0,} 1190 -624 0 0 0.2 0.2 {layer=4}
T {so vddd off (both read 0) keeps db on} 1190 -608 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -400 0 0 {name=MPXB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -400 1060 -400 {lab=s[4:0]}
C {lab_pin.sym} 1020 -400 0 0 {name=p37 sig_type=std_logic lab=s[4:0]}
N 1100 -400 1140 -400 {lab=vdd}
C {lab_pin.sym} 1140 -400 2 0 {name=p38 sig_type=std_logic lab=vdd}
N 1100 -370 1100 -350 {lab=dx[4:0]}
C {lab_pin.sym} 1100 -350 3 0 {name=p39 sig_type=std_logic lab=dx[4:0]}
N 1100 -430 1100 -450 {lab=vdd}
C {lab_pin.sym} 1100 -450 1 0 {name=p40 sig_type=std_logic lab=vdd}
T {parallel pull-up} 1190 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -200 0 0 {name=MNXA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -200 1060 -200 {lab=dsb[4:0]}
C {lab_pin.sym} 1020 -200 0 0 {name=p41 sig_type=std_logic lab=dsb[4:0]}
N 1100 -200 1140 -200 {lab=gnd}
C {lab_pin.sym} 1140 -200 2 0 {name=p42 sig_type=std_logic lab=gnd}
N 1100 -230 1100 -250 {lab=dx[4:0]}
C {lab_pin.sym} 1100 -250 1 0 {name=p43 sig_type=std_logic lab=dx[4:0]}
N 1100 -170 1100 -150 {lab=nx[4:0]}
C {lab_pin.sym} 1100 -150 3 0 {name=p44 sig_type=std_logic lab=nx[4:0]}
T {series pull-down,} 1190 -240 0 0 0.2 0.2 {layer=4}
T {1u: 2x the inverter NMOS} 1190 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MNXB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 0 1060 0 {lab=s[4:0]}
C {lab_pin.sym} 1020 0 0 0 {name=p45 sig_type=std_logic lab=s[4:0]}
N 1100 0 1140 0 {lab=gnd}
C {lab_pin.sym} 1140 0 2 0 {name=p46 sig_type=std_logic lab=gnd}
N 1100 -30 1100 -50 {lab=nx[4:0]}
C {lab_pin.sym} 1100 -50 1 0 {name=p47 sig_type=std_logic lab=nx[4:0]}
N 1100 30 1100 50 {lab=gnd}
C {lab_pin.sym} 1100 50 3 0 {name=p48 sig_type=std_logic lab=gnd}
T {series pull-down} 1190 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -600 0 0 {name=MP3[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1560 -600 1600 -600 {lab=dx[4:0]}
C {lab_pin.sym} 1560 -600 0 0 {name=p49 sig_type=std_logic lab=dx[4:0]}
N 1640 -600 1680 -600 {lab=vdd}
C {lab_pin.sym} 1680 -600 2 0 {name=p50 sig_type=std_logic lab=vdd}
N 1640 -570 1640 -550 {lab=dxn[4:0]}
C {lab_pin.sym} 1640 -550 3 0 {name=p51 sig_type=std_logic lab=dxn[4:0]}
N 1640 -630 1640 -650 {lab=vdd}
C {lab_pin.sym} 1640 -650 1 0 {name=p52 sig_type=std_logic lab=vdd}
T {INV3: dxn = ~dx for the db pair} 1730 -640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -400 0 0 {name=MN3[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1560 -400 1600 -400 {lab=dx[4:0]}
C {lab_pin.sym} 1560 -400 0 0 {name=p53 sig_type=std_logic lab=dx[4:0]}
N 1640 -400 1680 -400 {lab=gnd}
C {lab_pin.sym} 1680 -400 2 0 {name=p54 sig_type=std_logic lab=gnd}
N 1640 -430 1640 -450 {lab=dxn[4:0]}
C {lab_pin.sym} 1640 -450 1 0 {name=p55 sig_type=std_logic lab=dxn[4:0]}
N 1640 -370 1640 -350 {lab=gnd}
C {lab_pin.sym} 1640 -350 3 0 {name=p56 sig_type=std_logic lab=gnd}
T {INV3 pull-down} 1730 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -600 0 0 {name=MPCA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2100 -600 2140 -600 {lab=s[4:0]}
C {lab_pin.sym} 2100 -600 0 0 {name=p57 sig_type=std_logic lab=s[4:0]}
N 2180 -600 2220 -600 {lab=vdd}
C {lab_pin.sym} 2220 -600 2 0 {name=p58 sig_type=std_logic lab=vdd}
N 2180 -570 2180 -550 {lab=gsbon[4:0]}
C {lab_pin.sym} 2180 -550 3 0 {name=p59 sig_type=std_logic lab=gsbon[4:0]}
N 2180 -630 2180 -650 {lab=vdd}
C {lab_pin.sym} 2180 -650 1 0 {name=p60 sig_type=std_logic lab=vdd}
T {gsbon = NAND(s, sd): sb -> vb_on gate,} 2270 -640 0 0 0.2 0.2 {layer=4}
T {low only once sb -> vb_off is off} 2270 -624 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -400 0 0 {name=MPCB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2100 -400 2140 -400 {lab=sd[4:0]}
C {lab_pin.sym} 2100 -400 0 0 {name=p61 sig_type=std_logic lab=sd[4:0]}
N 2180 -400 2220 -400 {lab=vdd}
C {lab_pin.sym} 2220 -400 2 0 {name=p62 sig_type=std_logic lab=vdd}
N 2180 -370 2180 -350 {lab=gsbon[4:0]}
C {lab_pin.sym} 2180 -350 3 0 {name=p63 sig_type=std_logic lab=gsbon[4:0]}
N 2180 -430 2180 -450 {lab=vdd}
C {lab_pin.sym} 2180 -450 1 0 {name=p64 sig_type=std_logic lab=vdd}
T {parallel pull-up} 2270 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -200 0 0 {name=MNCA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 -200 2140 -200 {lab=s[4:0]}
C {lab_pin.sym} 2100 -200 0 0 {name=p65 sig_type=std_logic lab=s[4:0]}
N 2180 -200 2220 -200 {lab=gnd}
C {lab_pin.sym} 2220 -200 2 0 {name=p66 sig_type=std_logic lab=gnd}
N 2180 -230 2180 -250 {lab=gsbon[4:0]}
C {lab_pin.sym} 2180 -250 1 0 {name=p67 sig_type=std_logic lab=gsbon[4:0]}
N 2180 -170 2180 -150 {lab=nc[4:0]}
C {lab_pin.sym} 2180 -150 3 0 {name=p68 sig_type=std_logic lab=nc[4:0]}
T {series pull-down,} 2270 -240 0 0 0.2 0.2 {layer=4}
T {1u: 2x the inverter NMOS} 2270 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=MNCB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2100 0 2140 0 {lab=sd[4:0]}
C {lab_pin.sym} 2100 0 0 0 {name=p69 sig_type=std_logic lab=sd[4:0]}
N 2180 0 2220 0 {lab=gnd}
C {lab_pin.sym} 2220 0 2 0 {name=p70 sig_type=std_logic lab=gnd}
N 2180 -30 2180 -50 {lab=nc[4:0]}
C {lab_pin.sym} 2180 -50 1 0 {name=p71 sig_type=std_logic lab=nc[4:0]}
N 2180 30 2180 50 {lab=gnd}
C {lab_pin.sym} 2180 50 3 0 {name=p72 sig_type=std_logic lab=gnd}
T {series pull-down} 2270 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -600 0 0 {name=MPDA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2640 -600 2680 -600 {lab=sn[4:0]}
C {lab_pin.sym} 2640 -600 0 0 {name=p73 sig_type=std_logic lab=sn[4:0]}
N 2720 -600 2760 -600 {lab=vdd}
C {lab_pin.sym} 2760 -600 2 0 {name=p74 sig_type=std_logic lab=vdd}
N 2720 -570 2720 -550 {lab=gsboff[4:0]}
C {lab_pin.sym} 2720 -550 3 0 {name=p75 sig_type=std_logic lab=gsboff[4:0]}
N 2720 -630 2720 -650 {lab=vdd}
C {lab_pin.sym} 2720 -650 1 0 {name=p76 sig_type=std_logic lab=vdd}
T {gsboff = NAND(sn, sdn): sb -> vb_off gate,} 2810 -640 0 0 0.2 0.2 {layer=4}
T {low only once sb -> vb_on is off} 2810 -624 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=MPDB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2640 -400 2680 -400 {lab=sdn[4:0]}
C {lab_pin.sym} 2640 -400 0 0 {name=p77 sig_type=std_logic lab=sdn[4:0]}
N 2720 -400 2760 -400 {lab=vdd}
C {lab_pin.sym} 2760 -400 2 0 {name=p78 sig_type=std_logic lab=vdd}
N 2720 -370 2720 -350 {lab=gsboff[4:0]}
C {lab_pin.sym} 2720 -350 3 0 {name=p79 sig_type=std_logic lab=gsboff[4:0]}
N 2720 -430 2720 -450 {lab=vdd}
C {lab_pin.sym} 2720 -450 1 0 {name=p80 sig_type=std_logic lab=vdd}
T {parallel pull-up} 2810 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -200 0 0 {name=MNDA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 -200 2680 -200 {lab=sn[4:0]}
C {lab_pin.sym} 2640 -200 0 0 {name=p81 sig_type=std_logic lab=sn[4:0]}
N 2720 -200 2760 -200 {lab=gnd}
C {lab_pin.sym} 2760 -200 2 0 {name=p82 sig_type=std_logic lab=gnd}
N 2720 -230 2720 -250 {lab=gsboff[4:0]}
C {lab_pin.sym} 2720 -250 1 0 {name=p83 sig_type=std_logic lab=gsboff[4:0]}
N 2720 -170 2720 -150 {lab=nd[4:0]}
C {lab_pin.sym} 2720 -150 3 0 {name=p84 sig_type=std_logic lab=nd[4:0]}
T {series pull-down,} 2810 -240 0 0 0.2 0.2 {layer=4}
T {1u: 2x the inverter NMOS} 2810 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=MNDB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2640 0 2680 0 {lab=sdn[4:0]}
C {lab_pin.sym} 2640 0 0 0 {name=p85 sig_type=std_logic lab=sdn[4:0]}
N 2720 0 2760 0 {lab=gnd}
C {lab_pin.sym} 2760 0 2 0 {name=p86 sig_type=std_logic lab=gnd}
N 2720 -30 2720 -50 {lab=nd[4:0]}
C {lab_pin.sym} 2720 -50 1 0 {name=p87 sig_type=std_logic lab=nd[4:0]}
N 2720 30 2720 50 {lab=gnd}
C {lab_pin.sym} 2720 50 3 0 {name=p88 sig_type=std_logic lab=gnd}
T {series pull-down} 2810 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -600 0 0 {name=MPEA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3180 -600 3220 -600 {lab=dx[4:0]}
C {lab_pin.sym} 3180 -600 0 0 {name=p89 sig_type=std_logic lab=dx[4:0]}
N 3260 -600 3300 -600 {lab=vdd}
C {lab_pin.sym} 3300 -600 2 0 {name=p90 sig_type=std_logic lab=vdd}
N 3260 -570 3260 -550 {lab=gdbon[4:0]}
C {lab_pin.sym} 3260 -550 3 0 {name=p91 sig_type=std_logic lab=gdbon[4:0]}
N 3260 -630 3260 -650 {lab=vdd}
C {lab_pin.sym} 3260 -650 1 0 {name=p92 sig_type=std_logic lab=vdd}
T {gdbon = NAND(dx, dxd): db -> vb_on gate} 3350 -640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -400 0 0 {name=MPEB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3180 -400 3220 -400 {lab=dxd[4:0]}
C {lab_pin.sym} 3180 -400 0 0 {name=p93 sig_type=std_logic lab=dxd[4:0]}
N 3260 -400 3300 -400 {lab=vdd}
C {lab_pin.sym} 3300 -400 2 0 {name=p94 sig_type=std_logic lab=vdd}
N 3260 -370 3260 -350 {lab=gdbon[4:0]}
C {lab_pin.sym} 3260 -350 3 0 {name=p95 sig_type=std_logic lab=gdbon[4:0]}
N 3260 -430 3260 -450 {lab=vdd}
C {lab_pin.sym} 3260 -450 1 0 {name=p96 sig_type=std_logic lab=vdd}
T {parallel pull-up} 3350 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -200 0 0 {name=MNEA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3180 -200 3220 -200 {lab=dx[4:0]}
C {lab_pin.sym} 3180 -200 0 0 {name=p97 sig_type=std_logic lab=dx[4:0]}
N 3260 -200 3300 -200 {lab=gnd}
C {lab_pin.sym} 3300 -200 2 0 {name=p98 sig_type=std_logic lab=gnd}
N 3260 -230 3260 -250 {lab=gdbon[4:0]}
C {lab_pin.sym} 3260 -250 1 0 {name=p99 sig_type=std_logic lab=gdbon[4:0]}
N 3260 -170 3260 -150 {lab=ne[4:0]}
C {lab_pin.sym} 3260 -150 3 0 {name=p100 sig_type=std_logic lab=ne[4:0]}
T {series pull-down,} 3350 -240 0 0 0.2 0.2 {layer=4}
T {1u: 2x the inverter NMOS} 3350 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 0 0 0 {name=MNEB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3180 0 3220 0 {lab=dxd[4:0]}
C {lab_pin.sym} 3180 0 0 0 {name=p101 sig_type=std_logic lab=dxd[4:0]}
N 3260 0 3300 0 {lab=gnd}
C {lab_pin.sym} 3300 0 2 0 {name=p102 sig_type=std_logic lab=gnd}
N 3260 -30 3260 -50 {lab=ne[4:0]}
C {lab_pin.sym} 3260 -50 1 0 {name=p103 sig_type=std_logic lab=ne[4:0]}
N 3260 30 3260 50 {lab=gnd}
C {lab_pin.sym} 3260 50 3 0 {name=p104 sig_type=std_logic lab=gnd}
T {series pull-down} 3350 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -600 0 0 {name=MPFA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3720 -600 3760 -600 {lab=dxn[4:0]}
C {lab_pin.sym} 3720 -600 0 0 {name=p105 sig_type=std_logic lab=dxn[4:0]}
N 3800 -600 3840 -600 {lab=vdd}
C {lab_pin.sym} 3840 -600 2 0 {name=p106 sig_type=std_logic lab=vdd}
N 3800 -570 3800 -550 {lab=gdboff[4:0]}
C {lab_pin.sym} 3800 -550 3 0 {name=p107 sig_type=std_logic lab=gdboff[4:0]}
N 3800 -630 3800 -650 {lab=vdd}
C {lab_pin.sym} 3800 -650 1 0 {name=p108 sig_type=std_logic lab=vdd}
T {gdboff = NAND(dxn, dxdn): db -> vb_off gate} 3890 -640 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -400 0 0 {name=MPFB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3720 -400 3760 -400 {lab=dxdn[4:0]}
C {lab_pin.sym} 3720 -400 0 0 {name=p109 sig_type=std_logic lab=dxdn[4:0]}
N 3800 -400 3840 -400 {lab=vdd}
C {lab_pin.sym} 3840 -400 2 0 {name=p110 sig_type=std_logic lab=vdd}
N 3800 -370 3800 -350 {lab=gdboff[4:0]}
C {lab_pin.sym} 3800 -350 3 0 {name=p111 sig_type=std_logic lab=gdboff[4:0]}
N 3800 -430 3800 -450 {lab=vdd}
C {lab_pin.sym} 3800 -450 1 0 {name=p112 sig_type=std_logic lab=vdd}
T {parallel pull-up} 3890 -440 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 -200 0 0 {name=MNFA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3720 -200 3760 -200 {lab=dxn[4:0]}
C {lab_pin.sym} 3720 -200 0 0 {name=p113 sig_type=std_logic lab=dxn[4:0]}
N 3800 -200 3840 -200 {lab=gnd}
C {lab_pin.sym} 3840 -200 2 0 {name=p114 sig_type=std_logic lab=gnd}
N 3800 -230 3800 -250 {lab=gdboff[4:0]}
C {lab_pin.sym} 3800 -250 1 0 {name=p115 sig_type=std_logic lab=gdboff[4:0]}
N 3800 -170 3800 -150 {lab=nf[4:0]}
C {lab_pin.sym} 3800 -150 3 0 {name=p116 sig_type=std_logic lab=nf[4:0]}
T {series pull-down,} 3890 -240 0 0 0.2 0.2 {layer=4}
T {1u: 2x the inverter NMOS} 3890 -224 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 0 0 0 {name=MNFB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3720 0 3760 0 {lab=dxdn[4:0]}
C {lab_pin.sym} 3720 0 0 0 {name=p117 sig_type=std_logic lab=dxdn[4:0]}
N 3800 0 3840 0 {lab=gnd}
C {lab_pin.sym} 3840 0 2 0 {name=p118 sig_type=std_logic lab=gnd}
N 3800 -30 3800 -50 {lab=nf[4:0]}
C {lab_pin.sym} 3800 -50 1 0 {name=p119 sig_type=std_logic lab=nf[4:0]}
N 3800 30 3800 50 {lab=gnd}
C {lab_pin.sym} 3800 50 3 0 {name=p120 sig_type=std_logic lab=gnd}
T {series pull-down} 3890 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -600 0 0 {name=MSON[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4260 -600 4300 -600 {lab=gsbon[4:0]}
C {lab_pin.sym} 4260 -600 0 0 {name=p121 sig_type=std_logic lab=gsbon[4:0]}
N 4340 -600 4380 -600 {lab=vdd}
C {lab_pin.sym} 4380 -600 2 0 {name=p122 sig_type=std_logic lab=vdd}
N 4340 -570 4340 -550 {lab=sb[4:0]}
C {lab_pin.sym} 4340 -550 3 0 {name=p123 sig_type=std_logic lab=sb[4:0]}
N 4340 -630 4340 -650 {lab=vb_on}
C {lab_pin.sym} 4340 -650 1 0 {name=p124 sig_type=std_logic lab=vb_on}
T {selector sb -> vb_on:} 4430 -640 0 0 0.2 0.2 {layer=4}
T {60u/0.4u, 6 fingers: R_on 0.45 kohm at vb_off,} 4430 -624 0 0 0.2 0.2 {layer=4}
T {ss, -20 C: 10 uA base current costs 4.5 mV} 4430 -608 0 0 0.2 0.2 {layer=4}
T {(line 10 mV); 1 pF tau 0.5 ns} 4430 -592 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -400 0 0 {name=MSOFF[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4260 -400 4300 -400 {lab=gsboff[4:0]}
C {lab_pin.sym} 4260 -400 0 0 {name=p125 sig_type=std_logic lab=gsboff[4:0]}
N 4340 -400 4380 -400 {lab=vdd}
C {lab_pin.sym} 4380 -400 2 0 {name=p126 sig_type=std_logic lab=vdd}
N 4340 -370 4340 -350 {lab=sb[4:0]}
C {lab_pin.sym} 4340 -350 3 0 {name=p127 sig_type=std_logic lab=sb[4:0]}
N 4340 -430 4340 -450 {lab=vb_off}
C {lab_pin.sym} 4340 -450 1 0 {name=p128 sig_type=std_logic lab=vb_off}
T {selector sb -> vb_off (sized as MSON);} 4430 -440 0 0 0.2 0.2 {layer=4}
T {well at vdd: junctions reverse biased} 4430 -424 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 -200 0 0 {name=MDON[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4260 -200 4300 -200 {lab=gdbon[4:0]}
C {lab_pin.sym} 4260 -200 0 0 {name=p129 sig_type=std_logic lab=gdbon[4:0]}
N 4340 -200 4380 -200 {lab=vdd}
C {lab_pin.sym} 4380 -200 2 0 {name=p130 sig_type=std_logic lab=vdd}
N 4340 -170 4340 -150 {lab=db[4:0]}
C {lab_pin.sym} 4340 -150 3 0 {name=p131 sig_type=std_logic lab=db[4:0]}
N 4340 -230 4340 -250 {lab=vb_on}
C {lab_pin.sym} 4340 -250 1 0 {name=p132 sig_type=std_logic lab=vb_on}
T {selector db -> vb_on (sized as MSON)} 4430 -240 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 0 0 0 {name=MDOFF[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4260 0 4300 0 {lab=gdboff[4:0]}
C {lab_pin.sym} 4260 0 0 0 {name=p133 sig_type=std_logic lab=gdboff[4:0]}
N 4340 0 4380 0 {lab=vdd}
C {lab_pin.sym} 4380 0 2 0 {name=p134 sig_type=std_logic lab=vdd}
N 4340 30 4340 50 {lab=db[4:0]}
C {lab_pin.sym} 4340 50 3 0 {name=p135 sig_type=std_logic lab=db[4:0]}
N 4340 -30 4340 -50 {lab=vb_off}
C {lab_pin.sym} 4340 -50 1 0 {name=p136 sig_type=std_logic lab=vb_off}
T {selector db -> vb_off (sized as MSON)} 4430 -40 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -600 0 0 {name=MPSD[4:0]
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4980 -600 0 0 {name=p901 sig_type=std_logic lab=s[4:0]}
C {lab_pin.sym} 5020 -630 2 0 {name=p902 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -600 2 0 {name=p903 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -570 2 0 {name=p904 sig_type=std_logic lab=sdn[4:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -400 0 0 {name=MNSD[4:0]
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4980 -400 0 0 {name=p905 sig_type=std_logic lab=s[4:0]}
C {lab_pin.sym} 5020 -430 2 0 {name=p906 sig_type=std_logic lab=sdn[4:0]}
C {lab_pin.sym} 5020 -400 2 0 {name=p907 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5020 -370 2 0 {name=p908 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -200 0 0 {name=MPSE[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4980 -200 0 0 {name=p909 sig_type=std_logic lab=sdn[4:0]}
C {lab_pin.sym} 5020 -230 2 0 {name=p910 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -200 2 0 {name=p911 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 -170 2 0 {name=p912 sig_type=std_logic lab=sd[4:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 0 0 0 {name=MNSE[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4980 0 0 0 {name=p913 sig_type=std_logic lab=sdn[4:0]}
C {lab_pin.sym} 5020 -30 2 0 {name=p914 sig_type=std_logic lab=sd[4:0]}
C {lab_pin.sym} 5020 0 2 0 {name=p915 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5020 30 2 0 {name=p916 sig_type=std_logic lab=gnd}
T {sdn = ~s through a slow inverter (0.3u/4u each side:
about 3 ns into the gates it drives), sd = ~sdn:
the delayed copy of s that the selector NANDs wait for,
longer than a selector's turn-off (about 0.8 ns)} 5080 -700 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -600 0 0 {name=MPXD[4:0]
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5680 -600 0 0 {name=p917 sig_type=std_logic lab=dx[4:0]}
C {lab_pin.sym} 5720 -630 2 0 {name=p918 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -600 2 0 {name=p919 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -570 2 0 {name=p920 sig_type=std_logic lab=dxdn[4:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 -400 0 0 {name=MNXD[4:0]
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5680 -400 0 0 {name=p921 sig_type=std_logic lab=dx[4:0]}
C {lab_pin.sym} 5720 -430 2 0 {name=p922 sig_type=std_logic lab=dxdn[4:0]}
C {lab_pin.sym} 5720 -400 2 0 {name=p923 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5720 -370 2 0 {name=p924 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5700 -200 0 0 {name=MPXE[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5680 -200 0 0 {name=p925 sig_type=std_logic lab=dxdn[4:0]}
C {lab_pin.sym} 5720 -230 2 0 {name=p926 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -200 2 0 {name=p927 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5720 -170 2 0 {name=p928 sig_type=std_logic lab=dxd[4:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 0 0 0 {name=MNXE[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5680 0 0 0 {name=p929 sig_type=std_logic lab=dxdn[4:0]}
C {lab_pin.sym} 5720 -30 2 0 {name=p930 sig_type=std_logic lab=dxd[4:0]}
C {lab_pin.sym} 5720 0 2 0 {name=p931 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5720 30 2 0 {name=p932 sig_type=std_logic lab=gnd}
T {dxdn = ~dx through a slow inverter (0.3u/4u each side:
about 3 ns into the gates it drives), dxd = ~dxdn:
the delayed copy of dx that the selector NANDs wait for,
longer than a selector's turn-off (about 0.8 ns)} 5780 -700 0 0 0.2 0.2 {layer=4}
