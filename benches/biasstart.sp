* ------------------------------------------------------------------------------
* bomvar: the bias cell's start-up alone, from a slow vdd ramp
* ------------------------------------------------------------------------------
* bomvar_bias alone, its pin fed as on the chip (a kit sg13_hv_pmos mirror at vdd, 1:1, from
* the bench's ideal current), its outputs open. vdd rises from 0 in 1 ms and then holds; the
* cell must leave its all-off state by itself (RST) and bring the pin, vbias, vb_on and
* vb_off to the values of its DC operating point at the full supply. Prints startup_err_mv,
* the worst of the four nodes' distance at 1.2 ms from that operating point, and the values.
.param vdd = 1.5 iref = 180u
* dc: the operating point's supply; pwl: the transient's ramp from 0
vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
iref ird 0 {iref}
xmr1 ird ird vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1
xmr2 irefm ird vdd vdd sg13_hv_pmos w=20u l=2u ng=4 m=1
viref irefm pin 0
xbias pin vbias vb_on vb_off vbuf vdd 0 bomvar_bias
.control
op
save pin vbias vb_on vb_off
tran 1u 1.2m
let n = length(time) - 1
let err = 0
foreach node pin vbias vb_on vb_off
  let final = v($node)[n]
  let d = abs(final - op1.v($node))
  if d gt err
    let err = d
  end
end
let startup_err_mv = 1e3 * err
let startup_pin_v = v(pin)[n]
let startup_vbias_v = v(vbias)[n]
print startup_err_mv startup_pin_v startup_vbias_v
.endc
.end
