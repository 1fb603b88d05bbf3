* ------------------------------------------------------------------------------
* bomvar: the cascode rails' step, the bias cell alone
* ------------------------------------------------------------------------------
* The bias cell (as signoff supplies it: the drawn cell extracted), its pin fed as on the chip
* (benches/feed.inc: the kit PMOS mirror from the ideal 180 uA), vbias loaded by the input
* pair's base current (9 mA over a beta of about 450) and vb_on by the on cascodes' (the same
* 9 mA). off_step_mv = v(vb_on) - v(vb_off): an off cascode's base under an on one's, which
* sets how little an off segment leaks onto its line.
.param code = 0
.include ../benches/feed.inc
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
ivb vbias 0 dc 20u
ivon vb_on 0 dc 20u
.control
op
let off_step_mv = 1e3 * (v(vb_on) - v(vb_off))
let pin_v = v(irefp)
let vbias_v = v(vbias)
print off_step_mv pin_v vbias_v
.endc
.end
