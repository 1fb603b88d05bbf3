* ------------------------------------------------------------------------------
* bomvar: the bias loop's gain: Tian's probe at QH's base, the macro around it, code 0
* ------------------------------------------------------------------------------
* benches/loop.py runs this at each corner after the corner's header and the cells, with
* bomvar_bias's helper sense QH fed through the probe: vloopt (0 V DC, in series from the pin
* to QH's base, so no DC path is broken) and iloopt (0 A DC, into QH's base). The loop is
* loaded as in the macro: the input units on vbias through the balun's centre tap, the rails'
* sinks and reservoirs, the buffer's sinks, the chip's PMOS mirror on the pin.
* Run V: vloopt ac 1; run I: iloopt ac 1. Each writes the probe node's voltage and the probe
* current into loop_v.txt and loop_i.txt.
.param code = 0
.include $ROOT/benches/macro.inc
rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xbias.loop_b) i(v.xdut.xbias.vloopt)
ac dec 20 1e3 1e10
wrdata loop_v.txt v(xdut.xbias.loop_b) i(v.xdut.xbias.vloopt)
alter @v.xdut.xbias.vloopt[acmag] = 0
alter @i.xdut.xbias.iloopt[acmag] = 1
ac dec 20 1e3 1e10
wrdata loop_i.txt v(xdut.xbias.loop_b) i(v.xdut.xbias.vloopt)
.endc
.end
