* ------------------------------------------------------------------------------
* bomvar: the output's gain at 24 GHz into 100 ohm, the buffer alone
* ------------------------------------------------------------------------------
* The buffer (as signoff supplies it: the drawn cell extracted) with the step-up's lumped series
* spirals and the input line estimate (bomvar_output), its sinks biased by the bias cell fed as
* on the chip (benches/feed.inc), cp and cn held at vdd less the load's 2 mV DC drop and driven
* in the differential mode, the outputs into a floating 100 ohm. gain_db is
* 20 log10 |v(outp - outn) / v(cp - cn)|. (The output's reflection is the macro's: the codes
* bench's s22 row.)
.param code = 0
.include ../benches/feed.inc
.include ../spice/passives.spice
.include ../spice/bomvar_output.spice
.include ../build/netlist/bomvar_bias.spice
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
* vbias loaded by the input pair's base current (9 mA over a beta of about 450)
ivb vbias 0 dc 20u
xout cp cn outp outn vbuf vdd 0 bomvar_output
vcp cp 0 dc {vdd - 0.002} ac 0.5
vcn cn 0 dc {vdd - 0.002} ac 0.5 180
rl outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
ac lin 1 24e9 24e9
let gain_db = db((v(outp) - v(outn)) / (v(cp) - v(cn)))
print gain_db
.endc
.end
