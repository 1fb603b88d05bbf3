* ------------------------------------------------------------------------------
* bomvar: bomvar_switch bench: base-net levels in every input state, vddd off, static vdd current
* ------------------------------------------------------------------------------
* The switch cell in place: its rails vb_on and vb_off come from the bias cell (fed from the
* chip's PMOS reference mirror, as in benches/macro.inc), each base net is loaded by the core
* (its cascode bases, compensation junctions and MIM bypass, with the balun, Le and load pair
* around it as in spice/bomvar.spice), and the enables come through drivers of the kit's
* sg13g2_buf_2 transistor sizes at vddd (the sequencer's outputs), from 100 ps input edges.
* The switch cell has its own vdd source (vdds, = vdd), so i(vdds) is its current alone.
*
* One transient of seven 400 ns slots, the same state on every segment unless noted:
*   0  vddd = 0, inputs 0       all segments dumped (sb at vb_off, db at vb_on)
*   1  (sig,dump) = 00          sb off, db on   (the cell's invariant: db on when sb is off)
*   2  01                       sb off, db on
*   3  10                       sb on,  db off
*   4  11                       sb on,  db on   (the make-before-break overlap)
*   5  mixed: segments 4..0 = 10 01 11 00 10   (segments act alone)
*   6  vddd = 0 again, inputs 0 all dumped, no memory of slot 5
* Levels and the switch cell's vdd current are read at the end of each slot, when everything
* is static. The expected level is worked out from the enables themselves, against the rails
* as the bias cell gives them at that moment:
*   sb[i] = vb_on iff sig_en[i];  db[i] = vb_on iff dump_en[i] | ~sig_en[i].
* Prints: switch_faults (nets more than 10 mV from the rail the rule gives, over all
* slots) and switch_idd_ua (worst slot-averaged vdd current of the switch cell).
* Models, temperature, vdd, vddd and the cells are supplied by the runner.

.param vdd=1.5 vddd=1.2 iref=180u
.include ../spice/passives.spice
.include ../spice/bomvar_output.spice

* the enables' driver: the kit's sg13g2_buf_2 transistor sizes, at vddd
.include enable_driver.inc

* supplies and the chip's reference mirror
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddr vddr 0 {vdd}
iref ird 0 {iref}
xmr1 ird ird vddr vddr sg13_hv_pmos w=20u l=2u ng=4 m=1
xmr2 irefp ird vddr vddr sg13_hv_pmos w=20u l=2u ng=4 m=1
vddd vddd 0 pwl(0 0 400n 0 400.1n {vddd} 2400n {vddd} 2400.1n 0)

* the macro around the switch cell, wired as in spice/bomvar.spice
rsrc rfin 0 50
xbalun rfin inp inn vbias 0 bomvar_balun
xle ep en 0 bomvar_le
xload cp cn vdd 0 bomvar_load
xcore inp inn ep en cp cn vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0 bomvar_core
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
xoutput cp cn outp outn vbuf vdd 0 bomvar_output
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
xsw sig4 sig3 sig2 sig1 sig0 dmp4 dmp3 dmp2 dmp1 dmp0
+   sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+   vb_on vb_off vdds vddd 0 bomvar_switch

* logic inputs, vddd domain, through the drivers
xds4 sig4 in_s4 vddd 0 enable_driver
xds3 sig3 in_s3 vddd 0 enable_driver
xds2 sig2 in_s2 vddd 0 enable_driver
xds1 sig1 in_s1 vddd 0 enable_driver
xds0 sig0 in_s0 vddd 0 enable_driver
xdd4 dmp4 in_d4 vddd 0 enable_driver
xdd3 dmp3 in_d3 vddd 0 enable_driver
xdd2 dmp2 in_d2 vddd 0 enable_driver
xdd1 dmp1 in_d1 vddd 0 enable_driver
xdd0 dmp0 in_d0 vddd 0 enable_driver
vsig4 in_s4 0 pwl(0 0 1200n 0 1200.1n {vddd} 2400n {vddd} 2400.1n 0)
vsig3 in_s3 0 pwl(0 0 1200n 0 1200.1n {vddd} 2000n {vddd} 2000.1n 0)
vsig2 in_s2 0 pwl(0 0 1200n 0 1200.1n {vddd} 2400n {vddd} 2400.1n 0)
vsig1 in_s1 0 pwl(0 0 1200n 0 1200.1n {vddd} 2000n {vddd} 2000.1n 0)
vsig0 in_s0 0 pwl(0 0 1200n 0 1200.1n {vddd} 2400n {vddd} 2400.1n 0)
vdmp4 in_d4 0 pwl(0 0 800n 0 800.1n {vddd} 1200n {vddd} 1200.1n 0 1600n 0 1600.1n {vddd} 2000n {vddd} 2000.1n 0)
vdmp3 in_d3 0 pwl(0 0 800n 0 800.1n {vddd} 1200n {vddd} 1200.1n 0 1600n 0 1600.1n {vddd} 2400n {vddd} 2400.1n 0)
vdmp2 in_d2 0 pwl(0 0 800n 0 800.1n {vddd} 1200n {vddd} 1200.1n 0 1600n 0 1600.1n {vddd} 2400n {vddd} 2400.1n 0)
vdmp1 in_d1 0 pwl(0 0 800n 0 800.1n {vddd} 1200n {vddd} 1200.1n 0 1600n 0 1600.1n {vddd} 2000n {vddd} 2000.1n 0)
vdmp0 in_d0 0 pwl(0 0 800n 0 800.1n {vddd} 1200n {vddd} 1200.1n 0 1600n 0 1600.1n {vddd} 2000n {vddd} 2000.1n 0)

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vb_on) v(vb_off) i(vdds) v(sig4) v(sig3) v(sig2) v(sig1) v(sig0) v(dmp4) v(dmp3) v(dmp2) v(dmp1) v(dmp0) v(sb4) v(sb3) v(sb2) v(sb1) v(sb0) v(db4) v(db3) v(db2) v(db1) v(db0)
tran 1n 2800n
let nslot = 7
let faults = 0
let iddmax = 0
let k = 0
while k < nslot
  let tm = (k + 1) * 400n - 10n
  let t1 = (k + 1) * 400n - 110n
  meas tran iddk avg i(vdds) from=$&t1 to=$&tm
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
