* ------------------------------------------------------------------------------
* bomvar: the base nets' levels, the switch cell alone
* ------------------------------------------------------------------------------
* The switch cell (as signoff supplies it: the drawn cell extracted), its rails from ideal
* sources as the bias cell sets them (vb_on 30 mV under vdd, vb_off 280 mV under vb_on), each
* enable through the sequencer's driver (benches/enable_driver.inc) from vddd or 0, and each
* base net loaded by 6 uA, the base current of the largest segment's eight cascodes (9 mA
* over a beta of about 450, times 8 / 28, with margin). The segments sit in the four states
* of (sig_en, dump_en) at once: 4..0 = 10 01 11 00 10. The rule: sb on vb_on iff sig_en; db
* on vb_on iff dump_en or not sig_en. level_err_mv = the largest distance of a base net from
* the rail that the rule gives.
.param code = 0
.include ../benches/enable_driver.inc
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
von vb_on 0 {vdd - 0.03}
voff vb_off 0 {vdd - 0.31}
xsw sig4 sig3 sig2 sig1 sig0 dmp4 dmp3 dmp2 dmp1 dmp0
+   sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+   vb_on vb_off vdd vddd 0 bomvar_switch
xds4 sig4 hi vddd 0 enable_driver
xdd4 dmp4 lo vddd 0 enable_driver
xds3 sig3 lo vddd 0 enable_driver
xdd3 dmp3 hi vddd 0 enable_driver
xds2 sig2 hi vddd 0 enable_driver
xdd2 dmp2 hi vddd 0 enable_driver
xds1 sig1 lo vddd 0 enable_driver
xdd1 dmp1 lo vddd 0 enable_driver
xds0 sig0 hi vddd 0 enable_driver
xdd0 dmp0 lo vddd 0 enable_driver
vhi hi 0 {vddd}
vlo lo 0 0
isb4 sb4 0 6u
isb3 sb3 0 6u
isb2 sb2 0 6u
isb1 sb1 0 6u
isb0 sb0 0 6u
idb4 db4 0 6u
idb3 db3 0 6u
idb2 db2 0 6u
idb1 db1 0 6u
idb0 db0 0 6u
.control
op
* expected: sb4 on, db4 off; sb3 off, db3 on; sb2 on, db2 on; sb1 off, db1 on; sb0 on, db0 off
let ev = unitvec(10)
let ev[0] = abs(v(sb4) - v(vb_on))
let ev[1] = abs(v(db4) - v(vb_off))
let ev[2] = abs(v(sb3) - v(vb_off))
let ev[3] = abs(v(db3) - v(vb_on))
let ev[4] = abs(v(sb2) - v(vb_on))
let ev[5] = abs(v(db2) - v(vb_on))
let ev[6] = abs(v(sb1) - v(vb_off))
let ev[7] = abs(v(db1) - v(vb_on))
let ev[8] = abs(v(sb0) - v(vb_on))
let ev[9] = abs(v(db0) - v(vb_off))
let level_err_mv = 1e3 * vecmax(ev)
let switch_idd_ua = -1e6 * i(vdd)
print level_err_mv switch_idd_ua
.endc
.end
