* ------------------------------------------------------------------------------
* bomvar: the macro on its bench: the feed (feed.inc) and the macro itself
* ------------------------------------------------------------------------------
* The deck that includes this sets .param code and adds its own ports and analyses.
.include ../spice/bomvar.spice
.include feed.inc
xdut rfin outp outn vdd vddd 0 irefp s4 s3 s2 s1 s0 d4 d3 d2 d1 d0 f4 f3 f2 f1 f0 bomvar
