* bomvar_switch: base-net levels in every input state, vddd off, static vdd current
*
* One transient of seven 400 ns slots, the same state on every segment unless noted:
*   0  vddd = 0, inputs 0       all segments dumped (sb at vb_off, db at vb_on)
*   1  (sig,dump) = 00          sb off, db on   (the cell's invariant: db on when sb is off)
*   2  01                       sb off, db on
*   3  10                       sb on,  db off
*   4  11                       sb on,  db on   (the make-before-break overlap)
*   5  mixed: segments 4..0 = 10 01 11 00 10   (segments act alone)
*   6  vddd = 0 again, inputs 0 all dumped, no memory of slot 5
* Each base net carries 1 pF (the core's MIM bypass) and a 10 uA base-current load.
* Levels and vdd current are read at the end of each slot, when everything is static
* (base-net tau < 1 ns, slowest shifter edge about 10 ns).
* The expected level is worked out from the input voltages themselves:
*   sb[i] = vb_on iff sig_en[i];  db[i] = vb_on iff dump_en[i] | ~sig_en[i].
* Prints: switch_faults (nets more than 10 mV from the rail the rule gives, over all
* slots) and switch_idd_ua (worst slot-averaged vdd current of the cell).
* Models, temperature and vdd/vddd are supplied by the runner; it also substitutes
* its own copy of the cell for the include below.

.param vdd=1.5 vddd=1.2
.param vx=0.03 voff=0.25 ib=10u

.include ../build/netlist/bomvar_switch.spice

xsw sig4 sig3 sig2 sig1 sig0 dmp4 dmp3 dmp2 dmp1 dmp0
+   sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+   vb_on vb_off vdd vddd 0 bomvar_switch

* supplies and bias rails (the bias cell's rails are low-impedance followers)
vdd vdd 0 {vdd}
vbon vb_on 0 {vdd-vx}
vboff vb_off 0 {vdd-vx-voff}
vddd vddd 0 pwl(0 0 400n 0 401n {vddd} 2400n {vddd} 2401n 0)

* logic inputs, vddd domain
vsig4 sig4 0 pwl(0 0 1200n 0 1201n {vddd} 2400n {vddd} 2401n 0)
vsig3 sig3 0 pwl(0 0 1200n 0 1201n {vddd} 2000n {vddd} 2001n 0)
vsig2 sig2 0 pwl(0 0 1200n 0 1201n {vddd} 2400n {vddd} 2401n 0)
vsig1 sig1 0 pwl(0 0 1200n 0 1201n {vddd} 2000n {vddd} 2001n 0)
vsig0 sig0 0 pwl(0 0 1200n 0 1201n {vddd} 2400n {vddd} 2401n 0)
vdmp4 dmp4 0 pwl(0 0 800n 0 801n {vddd} 1200n {vddd} 1201n 0 1600n 0 1601n {vddd} 2000n {vddd} 2001n 0)
vdmp3 dmp3 0 pwl(0 0 800n 0 801n {vddd} 1200n {vddd} 1201n 0 1600n 0 1601n {vddd} 2400n {vddd} 2401n 0)
vdmp2 dmp2 0 pwl(0 0 800n 0 801n {vddd} 1200n {vddd} 1201n 0 1600n 0 1601n {vddd} 2400n {vddd} 2401n 0)
vdmp1 dmp1 0 pwl(0 0 800n 0 801n {vddd} 1200n {vddd} 1201n 0 1600n 0 1601n {vddd} 2000n {vddd} 2001n 0)
vdmp0 dmp0 0 pwl(0 0 800n 0 801n {vddd} 1200n {vddd} 1201n 0 1600n 0 1601n {vddd} 2000n {vddd} 2001n 0)

* base nets: core MIM bypass and worst base current
csb4 sb4 0 1p
csb3 sb3 0 1p
csb2 sb2 0 1p
csb1 sb1 0 1p
csb0 sb0 0 1p
cdb4 db4 0 1p
cdb3 db3 0 1p
cdb2 db2 0 1p
cdb1 db1 0 1p
cdb0 db0 0 1p
isb4 sb4 0 {ib}
isb3 sb3 0 {ib}
isb2 sb2 0 {ib}
isb1 sb1 0 {ib}
isb0 sb0 0 {ib}
idb4 db4 0 {ib}
idb3 db3 0 {ib}
idb2 db2 0 {ib}
idb1 db1 0 {ib}
idb0 db0 0 {ib}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vb_on) v(vb_off) i(vdd) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0) v(dmp4) v(dmp3) v(dmp2) v(dmp1) v(dmp0) v(sb4) v(sb3) v(sb2) v(sb1) v(sb0) v(db4) v(db3) v(db2) v(db1) v(db0)
tran 1n 2800n
let nslot = 7
let faults = 0
let iddmax = 0
let k = 0
while k < nslot
  let tm = (k + 1) * 400n - 10n
  let t1 = (k + 1) * 400n - 110n
  meas tran iddk avg i(vdd) from=$&t1 to=$&tm
  meas tran von find v(vb_on) at=$&tm
  meas tran voff find v(vb_off) at=$&tm
  let iddua = -1e6 * iddk
  if iddua gt iddmax
    let iddmax = iddua
  end
  foreach n 4 3 2 1 0
    meas tran vsig find v(sig$n) at=$&tm
    meas tran vdmp find v(dmp$n) at=$&tm
    meas tran vs find v(sb$n) at=$&tm
    meas tran vd find v(db$n) at=$&tm
    let sig = vsig gt 0.5
    let dmp = vdmp gt 0.5
    let ws = sig * von + (1 - sig) * voff
    let dbon = (dmp + (1 - sig)) gt 0
    let wd = dbon * von + (1 - dbon) * voff
    let es = 1000 * abs(vs - ws)
    let ed = 1000 * abs(vd - wd)
    if es gt 10
      let faults = faults + 1
      echo "fault: slot $&k sb$n at $&vs V, wants $&ws V"
    end
    if ed gt 10
      let faults = faults + 1
      echo "fault: slot $&k db$n at $&vd V, wants $&wd V"
    end
    echo "slot $&k seg $n: sig $&sig dump $&dmp  sb off rail by $&es mV, db by $&ed mV"
  end
  echo "slot $&k: vdd current $&iddua uA"
  let k = k + 1
end
echo "switch_faults = $&faults"
echo "switch_idd_ua = $&iddmax"
.endc

.end
