* ------------------------------------------------------------------------------
* bomvar: model bench, the input stage's DC large-signal sweep at code 0 (its compression)
* ------------------------------------------------------------------------------
* The core with its lines, Le, the load spirals, the switch and bias cells as in the front
* run (front.sp), at code 0, the buffer's draw on vbuf as there (front_load.inc); the balun's
* place is taken by sources that hold inp and inn at their DC level in the front +- vd / 2,
* vd from -0.5 to 0.5 V, and by the input pair's draw on vbias (front_dc.inc). The
* differential collector current i(cp) - i(cn) against the pair's drive v(inp,inn) -
* v(ep,en), the same drive that the front run records at 24 GHz, into stage.txt.
.param code = 0
.include $ROOT/spice/passives.spice
.include $ROOT/layout/bomvar_wiring.spice
.include $ROOT/benches/feed.inc
.include front_load.inc
.include front_dc.inc
vdif dif 0 dc 0
einp inp 0 vol = 'vinp_dc + 0.5 * v(dif)'
einn inn 0 vol = 'vinn_dc - 0.5 * v(dif)'
ivb vbias 0 dc {ivb}
xle ep en 0 bomvar_le
xload lp ln vdd 0 bomvar_load
vmcp lp cp 0
vmcn ln cn 0
xcore inp inn ep en cp cn vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0
+ bomvar_core_wired
xswitch s4 s3 s2 s1 s0 d4 d3 d2 d1 d0 sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+ vb_on vb_off vdd vddd 0 bomvar_switch
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
ibuf vbuf 0 dc {ibuf}
.control
set wr_singlescale
set wr_vecnames
dc vdif -0.5 0.5 0.01
let id = i(vmcp) - i(vmcn)
let vd = v(inp) - v(inn) - v(ep) + v(en)
wrdata stage.txt vd id
.endc
.end
