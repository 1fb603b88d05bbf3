* ------------------------------------------------------------------------------
* bomvar: power-up bench: vdd first with vddd held at 0, and vddd first, the whole macro
* ------------------------------------------------------------------------------
* The design review, R6. order 0: vdd and the reference ramp up over 0 to 1 us with vddd at 0,
* then vddd over 3 to 4 us. order 1: vddd first, then vdd. The logic drives the reset state,
* code 5 (every sig_en low, every dump_en at vddd), so with or without vddd every segment must
* sit on its dump path alone. Prints
*   vce_min_v        the input devices' least collector-emitter voltage once vdd is up (from
*                    0.5 us after its ramp to the end, the other supply's ramp included); the
*                    model's range starts at 0.4 V
*   steering_faults  checks in which a segment is not on exactly one path, its dump base
*                    within 30 mV of vb_on and its signal base within 30 mV of vb_off: at the
*                    end of each hold with vdd up (order 0: 2.9 and 5.9 us; order 1: 5.9 us),
*                    five segments each, 15 checks in all
.include ../spice/bomvar.spice
.param vdd = 1.5 vddd = 1.2 iref = 180u
.param order = 0
.param t1 = {order == 0 ? 0 : 3u}
.param t2 = {order == 0 ? 3u : 0}
vdd vdd 0 pwl(0 0 {t1} 0 {t1 + 1u} {vdd})
vddd vddd 0 pwl(0 0 {t2} 0 {t2 + 1u} {vddd})
* the chip's reference as in macro.inc (a kit PMOS mirror at vdd), its current ramped with vdd
iref irefd 0 pwl(0 0 {t1} 0 {t1 + 1u} {iref})
xmref irefd irefd vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1
xmout irefp irefd vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1
* reset state, code 5: sig_en low, dump_en at vddd
bdump dump 0 v = v(vddd)
rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
xdut rfin outp outn vdd vddd 0 irefp 0 0 0 0 0 dump dump dump dump dump 0 0 0 0 0 bomvar
.control
set wr_singlescale
let steer = 0
let vce = 10
foreach k 0 1
  alterparam order = $k
  reset
  tran 5n 6u uic
  * the input devices: shared node (collectors) less the emitter line at the devices
  let vcep = v(xdut.xcore.xcore.xp) - v(xdut.xcore.ep_w)
  let vcen = v(xdut.xcore.xcore.xn) - v(xdut.xcore.en_w)
  if $k eq 0
    meas tran vp min vcep from=1.5u to=6u
    meas tran vn min vcen from=1.5u to=6u
    set holds = ( 2.9u 5.9u )
  else
    meas tran vp min vcep from=4.5u to=6u
    meas tran vn min vcen from=4.5u to=6u
    set holds = ( 5.9u )
  end
  if vp lt vce
    let vce = vp
  end
  if vn lt vce
    let vce = vn
  end
  foreach t $holds
    meas tran von find v(xdut.vb_on) at=$t
    meas tran voff find v(xdut.vb_off) at=$t
    foreach i 0 1 2 3 4
      meas tran sbx find v(xdut.sb[$i]) at=$t
      meas tran dbx find v(xdut.db[$i]) at=$t
      if abs(dbx - von) gt 0.03 or abs(sbx - voff) gt 0.03
        let steer = steer + 1
      end
    end
  end
end
let vce_min_v = vce
let steering_faults = steer
print vce_min_v steering_faults
.endc
.end
