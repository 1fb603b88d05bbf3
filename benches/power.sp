bomvar power: idle supply power from a transient, code 0
* A failed operating point silently becomes a transient one, so the idle currents are read
* from a transient, after 2 us. Counts vdd (with iref, which the bench draws from vdd) and
* vddd. Also prints each side's input-stage current, read in the Le pair (review R3: a Q
* resistor that were also a DC resistor would show here as a low input current).
.param code = 0
.include macro.inc
rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
bpw pw 0 v = {-1e3} * (v(vdd) * i(vdd) + v(vddd) * i(vddd))
.tran 2n 3u
.meas tran power_mw avg v(pw) from=2u to=3u
.meas tran input_p_a avg i(l.xdut.xle.lep) from=2u to=3u
.meas tran input_n_a avg i(l.xdut.xle.len) from=2u to=3u
.end
