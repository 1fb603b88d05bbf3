* ------------------------------------------------------------------------------
* bomvar: the fine stage's span at 24 GHz, the stage alone
* ------------------------------------------------------------------------------
* The fine stage (as signoff supplies it: the drawn cell extracted) with its bridge's series R
* and L (bomvar_fine_wired, layout/bomvar_fine_wiring.spice), driven at ap, an by a floating
* 100 ohm port and loaded at fp, fn by another, with no coil; its enables from ideal sources at
* vddd or 0, the sequencer's thermometer for fine 0 and fine 5. span_db = |S21| at fine 0 over
* |S21| at fine 5, in dB: the stage's whole fine range, five steps of 0.5 dB by design.
.include ../layout/bomvar_fine_wiring.spice
.param f5 = 0
vddd vddd 0 {vddd}
ven en 0 {vddd * f5}
xfine ap an fp fn en en en en en vddd 0 bomvar_fine_wired
v1 ap an dc 0 ac 1 portnum 1 z0 100
v2 fp fn dc 0 ac 0 portnum 2 z0 100
r1 ap 0 1meg
r2 an 0 1meg
r3 fp 0 1meg
r4 fn 0 1meg
.control
sp lin 3 23e9 25e9
alterparam f5 = 1
reset
sp lin 3 23e9 25e9
let span_db = db(sp1.s_2_1[1]) - db(s_2_1[1])
print span_db
.endc
.end
