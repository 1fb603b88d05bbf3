* ------------------------------------------------------------------------------
* bomvar: power bench: idle supply power from a transient, code 0
* ------------------------------------------------------------------------------
* A failed operating point silently becomes a transient one, so the idle currents are read
* from a transient, after 2 us. Counts vdd, vddd and the reference current that the pin takes
* (at vdd). Also prints each side's input-stage current, read in the Le pair (a Q resistor
* that were also a DC resistor would show here as a low input current), the pin's current and
* its headroom under vdd, which the chip's PMOS mirror needs (iref_headroom_v).
.param code = 0
.include macro.inc
rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
bpw pw 0 v = {-1e3} * (v(vdd) * i(vdd) + v(vddd) * i(vddd)) + 1e3 * v(vddr) * i(viref)
bhr hr 0 v = v(vddr) - v(irefp)
bir irua 0 v = 1e6 * i(viref)
.tran 2n 3u
.meas tran power_mw avg v(pw) from=2u to=3u
.meas tran input_p_a avg i(l.xdut.xle.lep) from=2u to=3u
.meas tran input_n_a avg i(l.xdut.xle.len) from=2u to=3u
.meas tran iref_ua avg v(irua) from=2u to=3u
.meas tran iref_headroom_v avg v(hr) from=2u to=3u
.end
