* ------------------------------------------------------------------------------
* bomvar: unit bench: one slice's output-node capacitance, on minus off, inside the real array
* ------------------------------------------------------------------------------
* The core in place, biased by the bias cell (from the chip's PMOS reference mirror) through
* the balun, its base nets driven by the switch cell from the enables of a gain code, as in
* spice/bomvar.spice; only its collector lines cp and cn are held by ideal sources at vdd (the
* load's DC drop is 2 mV) in place of the load and buffer, driven in the differential mode as
* the signal drives them (cn at 180 degrees): the drawn core couples each line to its own
* side's cascode emitters and, through the neutralising plates, to the other side's shared
* node, and the two cancel only in that mode (design failures, 38). Im(Y) / omega into cp at
* 24 GHz is the capacitance that the core shows the output node. From code 0 (every segment on the
* signal path) to code 5 (every switched segment dumped) 23 slices move (8 + 6 + 4 + 3 + 2), so
*   dc_unit_ff = (C(code 0) - C(code 5)) / 23
* is one slice's shift, on minus off, compensation included, with its shared node loaded by
* the 27 other slices of its side as they really are. c_line_ff is C(code 0): the collector
* line without its load (core, buffer input and their wire loads).
.param code = 0
.include ../spice/passives.spice
.include ../spice/bomvar_output.spice
.include feed.inc
rsrc rfin 0 50
xbalun rfin inp inn vbias 0 bomvar_balun
xle ep en 0 bomvar_le
xcore inp inn ep en cp cn vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0 bomvar_core
xsw s4 s3 s2 s1 s0 d4 d3 d2 d1 d0 sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+   vb_on vb_off vdd vddd 0 bomvar_switch
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
* the buffer stays: its sinks load vbuf as in the macro, and its inputs are on the held lines
xoutput cp cn outp outn vbuf vdd 0 bomvar_output
rcmp outp 0 1meg
rcmn outn 0 1meg
vcp cp 0 dc {vdd - 0.002} ac 1
vcn cn 0 dc {vdd - 0.002} ac 1 180
.control
alterparam code = 0
reset
ac lin 1 24e9 24e9
let c_on = imag(-i(vcp)) / (2 * pi * 24e9)
alterparam code = 5
reset
ac lin 1 24e9 24e9
let c_off = imag(-i(vcp)) / (2 * pi * 24e9)
let dc_unit_ff = 1e15 * (ac1.c_on - c_off) / 23
let c_line_ff = 1e15 * ac1.c_on
print dc_unit_ff c_line_ff
.endc
.end
