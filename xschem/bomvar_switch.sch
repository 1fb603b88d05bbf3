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
T {------------------------------------------------------------
bomvar: the cascode switch cell (level shifters, invariant, selectors)
------------------------------------------------------------
bomvar_switch: cascode base selectors, 5 segments (one vector instance a row), 24 devices a segment} -420 -960 0 0 0.4 0.4 {}
T {sb[i] = vb_on iff sig_en[i];  db[i] = vb_on iff dump_en[i] | ~sig_en[i]  (the invariant, made here on the vdd side)} -420 -920 0 0 0.3 0.3 {}
T {vddd off: both shifters read 0 -> sb at vb_off, db at vb_on (every segment dumped, code 5)} -420 -890 0 0 0.3 0.3 {}
T {Break-before-make, feed-forward with no latch: each selector's gate has its own gate (inverter or NAND) fed from the
levels themselves, with a strong pull-up (its selector turns off in about 1 ns) and a weak pull-down (it turns on only
after several ns): a base net leaves one rail before it meets the other (0.15 pC a change for 0.14 pC of base nets)} -420 -860 0 0 0.3 0.3 {}
T {Static vdd current only in a ratioed shifter whose input is 1 (0.6-0.9 uA each, 10 at most)} -420 -770 0 0 0.3 0.3 {}
T {vddd: the inputs' domain, a port only; nothing here draws from it} -420 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=MNS[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -600 0 0 {name=p1 sig_type=std_logic lab=sig_en[4:0]}
C {lab_pin.sym} 20 -630 2 0 {name=p2 sig_type=std_logic lab=sig_shifted_n[4:0]}
C {lab_pin.sym} 20 -600 2 0 {name=p3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -570 2 0 {name=p4 sig_type=std_logic lab=gnd}
T {shifter pull-down: 8 uA at 1.08 V, -20 C, over 10x
the pull-up, so sig_shifted_n falls to < 5 mV;
trips at 0.54-0.72 V in} 90 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPS[4:0]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=p5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -430 2 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 2 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 2 0 {name=p8 sig_type=std_logic lab=sig_shifted_n[4:0]}
T {weak pull-up, always on: 0.6-0.9 uA (ss..ff), drawn
only while sig_en = 1; holds sig_shifted_n at vdd
with vddd off} 90 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MND[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -200 0 0 {name=p9 sig_type=std_logic lab=dump_en[4:0]}
C {lab_pin.sym} 20 -230 2 0 {name=p10 sig_type=std_logic lab=dump_shifted_n[4:0]}
C {lab_pin.sym} 20 -200 2 0 {name=p11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -170 2 0 {name=p12 sig_type=std_logic lab=gnd}
T {as MNS, for dump_en} 90 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD[4:0]
l=5u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=p13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -30 2 0 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 2 0 {name=p16 sig_type=std_logic lab=dump_shifted_n[4:0]}
T {as MPS; dump_shifted_n at vdd with vddd off} 90 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -600 0 0 {name=MP1[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -600 0 0 {name=p17 sig_type=std_logic lab=sig_shifted_n[4:0]}
C {lab_pin.sym} 580 -630 2 0 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -600 2 0 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -570 2 0 {name=p20 sig_type=std_logic lab=sig_level[4:0]}
T {sig_level = sig_en at vdd level; small:
part of the weak shifter's load} 650 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -400 0 0 {name=MN1[4:0]
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -400 0 0 {name=p21 sig_type=std_logic lab=sig_shifted_n[4:0]}
C {lab_pin.sym} 580 -430 2 0 {name=p22 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 580 -400 2 0 {name=p23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 -370 2 0 {name=p24 sig_type=std_logic lab=gnd}
T {pull-down of sig_level} 650 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MPXA[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 -200 0 0 {name=p25 sig_type=std_logic lab=dump_shifted_n[4:0]}
C {lab_pin.sym} 580 -230 2 0 {name=p26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=p27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -170 2 0 {name=p28 sig_type=std_logic lab=dump_path[4:0]}
T {dump_path = NAND(dump_shifted_n, sig_level) =
dump_en | ~sig_en: the invariant. With vddd off
both inputs read 0 and dump_path stays high} 650 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MPXB[4:0]
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 0 0 0 {name=p29 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 580 -30 2 0 {name=p30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 2 0 {name=p31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 30 2 0 {name=p32 sig_type=std_logic lab=dump_path[4:0]}
T {parallel pull-up} 650 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -600 0 0 {name=MNXA[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -600 0 0 {name=p33 sig_type=std_logic lab=dump_shifted_n[4:0]}
C {lab_pin.sym} 1140 -630 2 0 {name=p34 sig_type=std_logic lab=dump_path[4:0]}
C {lab_pin.sym} 1140 -600 2 0 {name=p35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1140 -570 2 0 {name=p36 sig_type=std_logic lab=dump_mid[4:0]}
T {series pull-down, 1u: 2x the inverter NMOS} 1210 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -400 0 0 {name=MNXB[4:0]
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -400 0 0 {name=p37 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 1140 -430 2 0 {name=p38 sig_type=std_logic lab=dump_mid[4:0]}
C {lab_pin.sym} 1140 -400 2 0 {name=p39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1140 -370 2 0 {name=p40 sig_type=std_logic lab=gnd}
T {series pull-down} 1210 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -200 0 0 {name=MPGSN[4:0]
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -200 0 0 {name=p41 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 1140 -230 2 0 {name=p42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -200 2 0 {name=p43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -170 2 0 {name=p44 sig_type=std_logic lab=sig_on_gate[4:0]}
T {MSON's gate = ~sig_level. 4u/0.4u: lifts the
60u gate in about 1 ns, so MSON turns off at once} 1210 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MNGSN[4:0]
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 0 0 0 {name=p45 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 1140 -30 2 0 {name=p46 sig_type=std_logic lab=sig_on_gate[4:0]}
C {lab_pin.sym} 1140 0 2 0 {name=p47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1140 30 2 0 {name=p48 sig_type=std_logic lab=gnd}
T {0.3u/2u, weak: MSON's gate falls over several ns,
so MSON turns on only after MSOFF is off} 1210 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -600 0 0 {name=MPGSF[4:0]
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -600 0 0 {name=p49 sig_type=std_logic lab=sig_shifted_n[4:0]}
C {lab_pin.sym} 1700 -630 2 0 {name=p50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -600 2 0 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -570 2 0 {name=p52 sig_type=std_logic lab=sig_off_gate[4:0]}
T {MSOFF's gate = ~sig_shifted_n, from the shifter
itself: it rises as soon as sig_en does, before
sig_level has turned MSON's gate down} 1770 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -400 0 0 {name=MNGSF[4:0]
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -400 0 0 {name=p53 sig_type=std_logic lab=sig_shifted_n[4:0]}
C {lab_pin.sym} 1700 -430 2 0 {name=p54 sig_type=std_logic lab=sig_off_gate[4:0]}
C {lab_pin.sym} 1700 -400 2 0 {name=p55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 -370 2 0 {name=p56 sig_type=std_logic lab=gnd}
T {weak, as MNGSN} 1770 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -200 0 0 {name=MPGDN[4:0]
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 -200 0 0 {name=p57 sig_type=std_logic lab=dump_path[4:0]}
C {lab_pin.sym} 1700 -230 2 0 {name=p58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -200 2 0 {name=p59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -170 2 0 {name=p60 sig_type=std_logic lab=dump_on_gate[4:0]}
T {MDON's gate = ~dump_path, sized as MPGSN} 1770 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNGDN[4:0]
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 0 0 0 {name=p61 sig_type=std_logic lab=dump_path[4:0]}
C {lab_pin.sym} 1700 -30 2 0 {name=p62 sig_type=std_logic lab=dump_on_gate[4:0]}
C {lab_pin.sym} 1700 0 2 0 {name=p63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 30 2 0 {name=p64 sig_type=std_logic lab=gnd}
T {weak, as MNGSN} 1770 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -600 0 0 {name=MPGDA[4:0]
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -600 0 0 {name=p65 sig_type=std_logic lab=dump_shifted_n[4:0]}
C {lab_pin.sym} 2260 -630 2 0 {name=p66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -600 2 0 {name=p67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -570 2 0 {name=p68 sig_type=std_logic lab=dump_off_gate[4:0]}
T {MDOFF's gate = NAND(dump_shifted_n, sig_level),
the invariant again: strong parallel pull-ups
(MDOFF turns off at once)} 2330 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -400 0 0 {name=MPGDB[4:0]
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -400 0 0 {name=p69 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 2260 -430 2 0 {name=p70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -400 2 0 {name=p71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -370 2 0 {name=p72 sig_type=std_logic lab=dump_off_gate[4:0]}
T {second strong pull-up} 2330 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -200 0 0 {name=MNGDA[4:0]
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -200 0 0 {name=p73 sig_type=std_logic lab=dump_shifted_n[4:0]}
C {lab_pin.sym} 2260 -230 2 0 {name=p74 sig_type=std_logic lab=dump_off_gate[4:0]}
C {lab_pin.sym} 2260 -200 2 0 {name=p75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2260 -170 2 0 {name=p76 sig_type=std_logic lab=dump_off_mid[4:0]}
T {weak series pull-down (0.3u/2u together,
as MNGSN): MDOFF turns on slowly} 2330 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MNGDB[4:0]
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 0 0 0 {name=p77 sig_type=std_logic lab=sig_level[4:0]}
C {lab_pin.sym} 2260 -30 2 0 {name=p78 sig_type=std_logic lab=dump_off_mid[4:0]}
C {lab_pin.sym} 2260 0 2 0 {name=p79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2260 30 2 0 {name=p80 sig_type=std_logic lab=gnd}
T {weak series pull-down} 2330 -50 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -600 0 0 {name=MSON[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -600 0 0 {name=p81 sig_type=std_logic lab=sig_on_gate[4:0]}
C {lab_pin.sym} 2820 -630 2 0 {name=p82 sig_type=std_logic lab=vb_on}
C {lab_pin.sym} 2820 -600 2 0 {name=p83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -570 2 0 {name=p84 sig_type=std_logic lab=sb[4:0]}
T {selector sb -> vb_on: 60u/0.4u, 6 fingers: R_on
0.45 kohm at ss, -20 C: 10 uA of base current costs
4.5 mV (line 10 mV); with the base net's 0.5 pF,
tau 0.25 ns} 2890 -650 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MSOFF[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -400 0 0 {name=p85 sig_type=std_logic lab=sig_off_gate[4:0]}
C {lab_pin.sym} 2820 -430 2 0 {name=p86 sig_type=std_logic lab=vb_off}
C {lab_pin.sym} 2820 -400 2 0 {name=p87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -370 2 0 {name=p88 sig_type=std_logic lab=sb[4:0]}
T {selector sb -> vb_off (sized as MSON); well at
vdd: its junctions reverse biased} 2890 -450 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -200 0 0 {name=MDON[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 -200 0 0 {name=p89 sig_type=std_logic lab=dump_on_gate[4:0]}
C {lab_pin.sym} 2820 -230 2 0 {name=p90 sig_type=std_logic lab=vb_on}
C {lab_pin.sym} 2820 -200 2 0 {name=p91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -170 2 0 {name=p92 sig_type=std_logic lab=db[4:0]}
T {selector db -> vb_on (sized as MSON)} 2890 -250 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MDOFF[4:0]
l=0.4u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2780 0 0 0 {name=p93 sig_type=std_logic lab=dump_off_gate[4:0]}
C {lab_pin.sym} 2820 -30 2 0 {name=p94 sig_type=std_logic lab=vb_off}
C {lab_pin.sym} 2820 0 2 0 {name=p95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 30 2 0 {name=p96 sig_type=std_logic lab=db[4:0]}
T {selector db -> vb_off (sized as MSON)} 2890 -50 0 0 0.2 0.2 {layer=4}
