bomvar power-up: vdd first (vddd held at 0) and vddd first, the whole macro, at slow_cold
* The macro as in spice/bomvar.spice, its cells instantiated here so that the base nets can be
* read (sb4 .. sb0, db4 .. db0); iref from the chip's PMOS reference mirror, as in
* benches/macro.inc, which comes up with vdd. The enables come from drivers of the kit's
* sg13g2_buf_2 transistor sizes at vddd, as the sequencer gives them out of reset: code 5,
* every segment dumped (sig_en = 0, dump_en = 1), so they follow vddd.
* Two transients (order 0: vdd ramps 0 -> vdd in 1 us at 0.2 us, vddd ramps at 4 us;
* order 1: vddd at 0.2 us, vdd at 4 us), each 8 us long. Read from each, once vdd is up
* (from 1.5 us after its ramp to the end):
*   vce_min_v        least collector-emitter voltage of the input devices, both sides (the
*                    model's range starts at 0.4 V)
*   steering_faults  checks, at the end of each supply's ramp + 1.5 us and at the end, in
*                    which a segment is not on exactly one path: its signal base (sb) and
*                    its dump base (db) must be one within 30 mV of vb_on, the other within
*                    30 mV of vb_off (vdd first: after vdd's ramp with vddd at 0, after
*                    vddd's, at the end; vddd first: after vdd's ramp, at the end; 25 in all)
.param vdd = 1.425 vddd = 1.08 iref = 180u order = 0
.param tvdd = {order == 0 ? 0.2u : 4u} tvddd = {order == 0 ? 4u : 0.2u}
.include ../spice/passives.spice

* the enables' driver: the kit's sg13g2_buf_2 transistor sizes, at vddd
.subckt enable_driver out in vdrv gnd
xn0 mid in gnd gnd sg13_lv_nmos w=0.64u l=0.13u ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp0 mid in vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn1 out mid gnd gnd sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp1 out mid vdrv vdrv sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
.ends enable_driver

vdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd + 1u} {vdd})
vddd vddd 0 pwl(0 0 {tvddd} 0 {tvddd + 1u} {vddd})
* the chip's reference mirror at vdd, its ideal current coming up with vdd
iref ird 0 pwl(0 0 {tvdd} 0 {tvdd + 1u} {iref})
xmr1 ird ird vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1
xmr2 irefp ird vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1

rsrc rfin 0 50
xbalun rfin inp inn vbias 0 bomvar_balun
xle ep en 0 bomvar_le
xload cp cn vdd 0 bomvar_load
xcore inp inn ep en cp cn vdd sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0 vb_on vb_off 0 bomvar_core
xbias irefp vbias vb_on vb_off vbuf vdd 0 bomvar_bias
xbuffer cp cn outp outn vbuf vdd 0 bomvar_buffer
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
xsw sig4 sig3 sig2 sig1 sig0 dmp4 dmp3 dmp2 dmp1 dmp0
+   sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
+   vb_on vb_off vdd vddd 0 bomvar_switch

* out of reset: sig_en low, dump_en high
xds4 sig4 0 vddd 0 enable_driver
xds3 sig3 0 vddd 0 enable_driver
xds2 sig2 0 vddd 0 enable_driver
xds1 sig1 0 vddd 0 enable_driver
xds0 sig0 0 vddd 0 enable_driver
xdd4 dmp4 vddd vddd 0 enable_driver
xdd3 dmp3 vddd vddd 0 enable_driver
xdd2 dmp2 vddd vddd 0 enable_driver
xdd1 dmp1 vddd vddd 0 enable_driver
xdd0 dmp0 vddd vddd 0 enable_driver

.options method=gear reltol=1e-4
.control
let vce_min_v = 10
let steering_faults = 0
foreach o 0 1
  alterparam order = $o
  reset
  save vdd vddd vb_on vb_off xcore.xp xcore.xn ep en sb4 sb3 sb2 sb1 sb0 db4 db3 db2 db1 db0
  tran 2n 8u
  let vce_p = v(xcore.xp) - v(ep)
  let vce_n = v(xcore.xn) - v(en)
  * vdd is up from its ramp's end + 1.5 us
  if $o eq 0
    let tup = 2.7u
    let tother = 6.5u
  else
    let tup = 6.5u
    let tother = 2.7u
  end
  meas tran vcep min vce_p from=$&tup to=8u
  meas tran vcen min vce_n from=$&tup to=8u
  if vcep lt vce_min_v
    let vce_min_v = vcep
  end
  if vcen lt vce_min_v
    let vce_min_v = vcen
  end
  foreach tc 1 2 3
    if $tc eq 1
      let tm = tup
    end
    if $tc eq 2
      let tm = tother
    end
    if $tc eq 3
      let tm = 7.99u
    end
    * before vdd is up only the checks after it count
    if tm ge tup
      meas tran von find v(vb_on) at=$&tm
      meas tran voff find v(vb_off) at=$&tm
      foreach n 4 3 2 1 0
        meas tran vs find v(sb$n) at=$&tm
        meas tran vd find v(db$n) at=$&tm
        let s_on = abs(vs - von) lt 0.03
        let s_off = abs(vs - voff) lt 0.03
        let d_on = abs(vd - von) lt 0.03
        let d_off = abs(vd - voff) lt 0.03
        let ok = (s_on * d_off + s_off * d_on) gt 0
        if ok eq 0
          let steering_faults = steering_faults + 1
          echo "fault: order $o at $&tm s, segment $n: sb $&vs V, db $&vd V (vb_on $&von, vb_off $&voff)"
        end
      end
    end
  end
end
echo "vce_min_v = $&vce_min_v"
echo "steering_faults = $&steering_faults"
.endc
.end
