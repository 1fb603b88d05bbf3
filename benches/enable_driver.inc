* ------------------------------------------------------------------------------
* bomvar: the enables' driver on the benches (the kit's sg13g2_buf_2 transistor sizes, at vdrv)
* ------------------------------------------------------------------------------
* What drives sig_en and dump_en on the chip: a buf_2 at vddd. Used by the switch and
* code-change benches.
.subckt enable_driver out in vdrv gnd
xn0 mid in gnd gnd sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp0 mid in vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn1 out mid gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp1 out mid vdrv vdrv sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
.ends enable_driver
