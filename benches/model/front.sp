* ------------------------------------------------------------------------------
* bomvar: model bench, block run 1: the front (balun, core, Le, load) into the buffer's input
* ------------------------------------------------------------------------------
* The top level's wiring (spice/bomvar.spice) less the buffer, whose place at cp, cn is taken
* by its input admittance at 24 GHz from block run 2 (buffer.sp, into front_load.inc: per side
* ybg + j w cbg to ground behind an ideal DC block, yxg + j w cxg from cp to cn), and whose DC
* draw on vbuf is taken by ibuf. Driven from 1 V behind 50 ohm at rfin, so that with the buffer's gains
* S21 = sqrt(2) (a_p v(cp) + a_n v(cn)) (bomvar_rf.model_fit.cascade_s21). One .ac point
* a code into front_cK.txt: v(cp), v(cn), and the input pair's drive v(inp,inn) - v(ep,en).
* The operating point at code 0 is printed (model_dc: v(cp), v(cn), v(inp), v(inn) and the
* input pair's draw on vbias through the balun's centre tap), so that the buffer's block run
* and the DC sweeps are biased as in the macro.
.param code = 0
.include $ROOT/spice/passives.spice
.include $ROOT/layout/bomvar_wiring.spice
.include $ROOT/benches/feed.inc
.include front_load.inc
vs src 0 dc 0 ac 1
rs src rfin 50
xbalun rfin inp inn vbias_b 0 bomvar_balun
vmvb vbias vbias_b 0
xle ep en 0 bomvar_le
xload cp cn vdd 0 bomvar_load
xcore inp inn ep en cp cn vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0
+ bomvar_core_wired
xswitch s4 s3 s2 s1 s0 d4 d3 d2 d1 d0 sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+ vb_on vb_off vdd vddd 0 bomvar_switch
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
* the buffer, as its block run 2 sees it
cbkp cp ybp 1n
cbkn cn ybn 1n
gbgp ybp 0 ybp 0 {ybg}
cbgp ybp 0 {cbg}
gbgn ybn 0 ybn 0 {ybg}
cbgn ybn 0 {cbg}
gbx cp cn cp cn {yxg}
cbx cp cn {cxg}
ibuf vbuf 0 dc {ibuf}
.control
set wr_singlescale
set wr_vecnames
op
echo "model_dc $&v(cp) $&v(cn) $&v(inp) $&v(inn) $&i(vmvb)"
foreach k 0 1 2 3 4 5
  alterparam code = $k
  reset
  ac lin 1 24e9 24e9
  let vd_in = v(inp) - v(inn) - v(ep) + v(en)
  wrdata front_c{$k}.txt v(cp) v(cn) vd_in
end
.endc
.end
