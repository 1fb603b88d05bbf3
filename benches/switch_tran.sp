* ------------------------------------------------------------------------------
* bomvar: code-change bench: codes 5 -> 0 -> 1 -> 0 -> 5 through the sequencer's RTL, the whole macro
* ------------------------------------------------------------------------------
* The design review, R7. The sequencer's RTL (logic/bomvar_seq.sv, through the wrapper
* logic/bomvar_seq_cosim.sv) runs in Icarus inside ngspice (d_cosim), compiled into the run's
* folder before the transient. Its clock, reset, strobe and code come from 0/1 V stimuli
* through bridges; its enables leave at vddd through drivers of the kit's sg13g2_buf_2
* transistor sizes into the whole macro (spice/bomvar.spice: switch cell, extracted core, bias
* cell with its rails), fed as every bench feeds it (feed.inc; its static enables drive nothing
* here). Reset gives code 5, which the operating point holds; then strobes of code 0, 1, 0 and 5,
* each taken on a 100 MHz clock edge te: 5 -> 0 and 0 -> 5 (every segment), 0 -> 1 and 1 -> 0
* (the largest segment, its base net the largest). The word's fine setting moves with them:
* fine 0, then 3 with code 1 (code and fine together), 3 still with codes 0 and 5, and a strobe
* of code 5, fine 1, 60 ns into the walk 0 -> 5 (fine alone, taken after the walk; the review
* of the later work, H3). The fine stage's enables at e3 and at the end are printed as
* fine_mask_e3 (fine 3: 7 expected) and fine_mask_end (fine 1: 1 expected).
* The gain is read as a DC proxy: the share of the input devices' current that reaches the
* signal cascodes, the collector lines' current (lcp, lcn) over the emitter lines' (lep, len).
* At each unit node the signal and dump cascodes share one emitter, so the signal current
* divides between them as their gm, as their DC currents: the share sets the gain at constant
* input gm (bomvar design, 9). Prints
*   settle_ns    worst over the four changes of the time from te until the share stays within
*                0.1 dB of its final value (the mean over the window's last 20 ns)
*   rail_dip_mv  worst excursion of vb_on or vb_off from its value at te, during a change
*   vce_min_v    the input devices' least collector-emitter voltage from the first strobe on
.param code = 0
.include ../spice/bomvar.spice
.include feed.inc
.param tlong = 400n tshort = 200n
.param e1 = 45n
.param e2 = {e1 + tlong}
.param e3 = {e2 + tshort}
.param e4 = {e3 + tshort}
.param e5 = {e4 + 60n}
.param tend = {e4 + tlong}
.csparam e1 = {e1}
.csparam e2 = {e2}
.csparam e3 = {e3}
.csparam e4 = {e4}
.csparam tend = {tend}

rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
xdut rfin outp outn vdd vddd 0 irefp es4 es3 es2 es1 es0 ed4 ed3 ed2 ed1 ed0 ef4 ef3 ef2 ef1 ef0 bomvar

* the sequencer's inputs: 0/1 V stimuli; clock edges at 5 ns + k 10 ns, strobe and code
* change at the falling edge before te and the strobe falls at the one after
vclk clk 0 pulse(0 1 4.95n 0.1n 0.1n 4.9n 10n)
vrst rst_n 0 pwl(0 0 12n 0 12.1n 1)
vstb strobe 0 pwl(0 0 {e1 - 5n} 0 {e1 - 4.9n} 1 {e1 + 5n} 1 {e1 + 5.1n} 0
+ {e2 - 5n} 0 {e2 - 4.9n} 1 {e2 + 5n} 1 {e2 + 5.1n} 0
+ {e3 - 5n} 0 {e3 - 4.9n} 1 {e3 + 5n} 1 {e3 + 5.1n} 0
+ {e4 - 5n} 0 {e4 - 4.9n} 1 {e4 + 5n} 1 {e4 + 5.1n} 0
+ {e5 - 5n} 0 {e5 - 4.9n} 1 {e5 + 5n} 1 {e5 + 5.1n} 0)
* code 0, then 1 (bit 0), 0, 5 (bits 2 and 0)
vc2 c2 0 pwl(0 0 {e4 - 5n} 0 {e4 - 4.9n} 1)
vc1 c1 0 0
vc0 c0 0 pwl(0 0 {e2 - 5n} 0 {e2 - 4.9n} 1 {e3 - 5n} 1 {e3 - 4.9n} 0 {e4 - 5n} 0 {e4 - 4.9n} 1)
* fine 0, 3 from e2 (bits 1 and 0), 1 from e5 (bit 0), e5 60 ns into the walk from e4
vfi2 fi2 0 0
vfi1 fi1 0 pwl(0 0 {e2 - 5n} 0 {e2 - 4.9n} 1 {e5 - 5n} 1 {e5 - 4.9n} 0)
vfi0 fi0 0 pwl(0 0 {e2 - 5n} 0 {e2 - 4.9n} 1)

* bridges: 1 ps, not XSPICE's default 1 ns; the enables leave at vddd with 100 ps edges. An
* unknown output (before the RTL's reset has acted) is code 5's level, the reset state.
.model tologic adc_bridge in_low = 0.5 in_high = 0.5 rise_delay = 1p fall_delay = 1p
.model tosig dac_bridge out_low = 0 out_high = {vddd} out_undef = 0 t_rise = 100p t_fall = 100p
.model todump dac_bridge out_low = 0 out_high = {vddd} out_undef = {vddd} t_rise = 100p t_fall = 100p
.model sequencer d_cosim simulation = "ivlng" sim_args = ["bomvar_seq_cosim.vvp"]
ain [clk rst_n strobe c2 c1 c0 fi2 fi1 fi0] [dclk drst dstb dc2 dc1 dc0 dfi2 dfi1 dfi0] tologic
aseq [dclk drst dstb dc2 dc1 dc0 dfi2 dfi1 dfi0]
+ [ds4 ds3 ds2 ds1 ds0 dd4 dd3 dd2 dd1 dd0 df4 df3 df2 df1 df0 dbusy derr] sequencer
asig [ds4 ds3 ds2 ds1 ds0] [qs4 qs3 qs2 qs1 qs0] tosig
adump [dd4 dd3 dd2 dd1 dd0] [qd4 qd3 qd2 qd1 qd0] todump
afine [df4 df3 df2 df1 df0] [qf4 qf3 qf2 qf1 qf0] tosig

* the enables' drivers: the kit's sg13g2_buf_2 transistor sizes, at vddd
.include enable_driver.inc
xds4 es4 qs4 vddd 0 enable_driver
xds3 es3 qs3 vddd 0 enable_driver
xds2 es2 qs2 vddd 0 enable_driver
xds1 es1 qs1 vddd 0 enable_driver
xds0 es0 qs0 vddd 0 enable_driver
xdd4 ed4 qd4 vddd 0 enable_driver
xdd3 ed3 qd3 vddd 0 enable_driver
xdd2 ed2 qd2 vddd 0 enable_driver
xdd1 ed1 qd1 vddd 0 enable_driver
xdd0 ed0 qd0 vddd 0 enable_driver
xdf4 ef4 qf4 vddd 0 enable_driver
xdf3 ef3 qf3 vddd 0 enable_driver
xdf2 ef2 qf2 vddd 0 enable_driver
xdf1 ef1 qf1 vddd 0 enable_driver
xdf0 ef0 qf0 vddd 0 enable_driver

.options method=gear
* KLU in place of Sparse for this transient alone: the same figures to the last digit printed,
* and a steady cost, where Sparse's ordering took 415 s at slow_hot on one drawing of the switch
* cell and 86 s on another (KLU 59 s; design failures, 72)
.options klu

.control
set num_threads=1
shell iverilog -g2012 -o bomvar_seq_cosim.vvp $ROOT/logic/bomvar_seq.sv $ROOT/logic/bomvar_seq_cosim.sv || kill $$
save xdut.vb_on xdut.vb_off xdut.xcore.xcore.xp xdut.xcore.xcore.xn xdut.xcore.ep_w xdut.xcore.en_w
save l.xdut.xcore.lcp#branch l.xdut.xcore.lcn#branch l.xdut.xcore.lep#branch l.xdut.xcore.len#branch
save ef4 ef3 ef2 ef1 ef0
tran 1n $&tend
let share = abs(i(l.xdut.xcore.lcp) + i(l.xdut.xcore.lcn)) / abs(i(l.xdut.xcore.lep) + i(l.xdut.xcore.len))
let g = 20 * log10(share)
let ie = abs(i(l.xdut.xcore.lep) + i(l.xdut.xcore.len))
let vcep = v(xdut.xcore.xcore.xp) - v(xdut.xcore.ep_w)
let vcen = v(xdut.xcore.xcore.xn) - v(xdut.xcore.en_w)
let von = v(xdut.vb_on)
let voff = v(xdut.vb_off)
* the gain proxy and the rails against time, for the datasheet's plot (python/plots.py)
set wr_singlescale
set wr_vecnames
wrdata codechange.txt g von voff vcep ie
* the four changes: te, window end, the codes
compose tes values $&e1 $&e2 $&e3 $&e4
compose tws values $&e2 $&e3 $&e4 $&tend
compose cfrom values 5 0 1 0
compose cto values 0 1 0 5
let settle = 0
let dip = 0
let k = 0
while k < 4
  let ts = tes[k]
  let tw = tws[k]
  let cf = cfrom[k]
  let ct = cto[k]
  let tf = tw - 20n
  let tb = ts - 20n
  meas tran gbefore avg g from=$&tb to=$&ts
  meas tran gfinal avg g from=$&tf to=$&tw
  let dev = abs(g - gfinal)
  meas tran tlast when dev=0.1 cross=last from=$&ts to=$&tw
  let tsk = 1e9 * (tlast - ts)
  if tsk gt settle
    let settle = tsk
  end
  foreach rail von voff
    meas tran r0 find $rail at=$&ts
    meas tran rmax max $rail from=$&ts to=$&tw
    meas tran rmin min $rail from=$&ts to=$&tw
    let up = 1000 * (rmax - r0)
    let down = 1000 * (r0 - rmin)
    if up gt dip
      let dip = up
    end
    if down gt dip
      let dip = down
    end
    echo "change $&cf to $&ct: $rail at $&r0 V before, up $&up mV, down $&down mV"
  end
  echo "change $&cf to $&ct: gain $&gbefore -> $&gfinal dB (share), settled $&tsk ns after the strobe"
  let k = k + 1
end
* the fine stage's enables, as a number (bit k = fine_en[k] above 0.5 V, under the least
* vddd's half), at e3 and at the end
let fm = 0
let fe = 0
let wb = 1
foreach en ef0 ef1 ef2 ef3 ef4
  meas tran va find v($en) at=$&e3
  meas tran vb find v($en) at=$&tend
  if va gt 0.5
    let fm = fm + wb
  end
  if vb gt 0.5
    let fe = fe + wb
  end
  let wb = 2 * wb
end
echo "fine_mask_e3 = $&fm"
echo "fine_mask_end = $&fe"
meas tran vpmin min vcep from=$&e1 to=$&tend
meas tran vnmin min vcen from=$&e1 to=$&tend
let settle_ns = settle
let rail_dip_mv = dip
let vce_min_v = vpmin
if vnmin lt vpmin
  let vce_min_v = vnmin
end
print settle_ns rail_dip_mv vce_min_v
.endc
.end
