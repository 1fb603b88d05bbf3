* ------------------------------------------------------------------------------
* bomvar: kick bench: ring-down after a kick, codes 0 and 5, output common mode open, 25 ohm and shorted
* ------------------------------------------------------------------------------
* Oscillations that K and mu at the ports cannot show: the untailed pair's
* common mode behind the balun's centre tap, and the followers driving only capacitance into
* a floating output. Here the macro, at its operating point, is kicked and its ring-down read
* at the input bases, the collectors and the outputs, as sums (common mode) and differences.
* The kick, all at tk = 0.2 ns (small-signal, so the responses add: one kick excites every
* mode that each part would alone):
*   ikin   1 mA, 1 ps edges, 5 ps wide into rfin (50 ohm source): 5 fC, the signal path and,
*          through the balun's imbalance and centre tap, the input common mode
*   ikout  the same into outp alone: ik / 2 common mode and ik / 2 differential at the
*          outputs, through whatever terminates them
*   vdd    a 5 mV step, 1 ps rise (alter below): every internal node, the centre-tap bias,
*          the bias cell and both halves in common mode
* The output port is a floating 100 ohm load with 1 Mohm DC references; its common mode is
* terminated as in benches/stability.sp by four VCCS (the differential mode sees nothing):
* term 0 open (gcm = 0), 1 at 25 ohm (40 mS), 2 shorted (1 kS).
* Reference tank: a lossless 100 pH / 70.4 fF tank (60 GHz), kicked with the rest and coupled
* to nothing. Its ring ratio shows what the integration does to a ringing that does not decay:
* trapezoidal (no numerical damping; gear would damp it) at a 1 ps step at most.
* Each run writes kick_cK_tT.txt (K = code, T = term): in_s, in_d (xdut.inp +- xdut.inn),
* col_s, col_d (xdut.cp +- xdut.cn), out_s, out_d (outp +- outn) and tank. python/reduce.py
* kick takes each one's peak-to-peak, less a least-squares line, early (tk + 30 ps to
* tk + 0.33 ns, after the pulse) and late (tk + 0.9 to tk + 1.2 ns), and prints
*   ring_ratio_max = the largest pp_late / max(pp_early, 1 uV) over codes, terms and the six
*                    signals; the project row ring holds it to 0.1. Over the 0.87 ns
*                    between the windows that lets through a mode that decays at least
*                    tenfold, Q < about 30 at 24 GHz and 120 at 100 GHz; one that rings
*                    on or grows reads about 1 or more. The transient ends at 1.45 ns,
*                    just past the late window: the circuit's own ring (Q about 5 at
*                    24 GHz) has died long before it.
*   tank_ratio     = the reference tank's late / early, about 1 (project row
*                    kick_integrator: >= 0.9); lower means the bench damps a ringing by
*                    itself and ring_ratio_max is void.
* Cases: codes 0 and 5 (every segment on the signal path, or every one dumped) at all three
* terminations, and codes 1 to 4 at the two that rang longest on the circuit before its retune
* around the drawn core: open (at tt, code 0: 2.62e-3 open, 2.58e-3 at 25 ohm, 2.43e-3
* shorted) and 25 ohm (at fast_cold, code 0: 1.75e-3, 1.84e-3, 1.75e-3). Fourteen cases,
* about 20 s each on the compact drawing (the reduction's list, python/bomvar_rf/stability.py,
* KICK_CASES, is the same).
.param code = 0
.include macro.inc
.param term = 0
.param gcm = {term == 0 ? 0 : term == 1 ? 40e-3 : 1e3}
* tk: also in the vdd step below
.param ik = 1m tk = 0.2n
.option method=trap klu
rsrc rfin 0 50
rload outp outn 100
rcmp outp 0 1meg
rcmn outn 0 1meg
gcpp outp 0 outp 0 {gcm / 4}
gcpn outp 0 outn 0 {gcm / 4}
gcnp outn 0 outp 0 {gcm / 4}
gcnn outn 0 outn 0 {gcm / 4}
ikin 0 rfin pulse(0 {ik} {tk} 1p 1p 5p 1)
ikout 0 outp pulse(0 {ik} {tk} 1p 1p 5p 1)
ltank tank 0 100p
ctank tank 0 70.4f
iktank 0 tank pulse(0 {ik} {tk} 1p 1p 5p 1)
.save v(outp) v(outn) v(xdut.inp) v(xdut.inn) v(xdut.cp) v(xdut.cn) v(tank)
.control
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5
  alterparam code = $k
  set terms = ( 0 1 )
  if $k eq 0
    set terms = ( 0 1 2 )
  end
  if $k eq 5
    set terms = ( 0 1 2 )
  end
  foreach t $terms
    alterparam term = $t
    reset
    let v0 = @vdd[dc]
    let v1 = v0 + 5m
    alter @vdd[pwl] = [ 0 $&v0 0.2n $&v0 0.201n $&v1 ]
    tran 1p 1.45n 0 1p
    let in_s = v(xdut.inp) + v(xdut.inn)
    let in_d = v(xdut.inp) - v(xdut.inn)
    let col_s = v(xdut.cp) + v(xdut.cn)
    let col_d = v(xdut.cp) - v(xdut.cn)
    let out_s = v(outp) + v(outn)
    let out_d = v(outp) - v(outn)
    let tank = v(tank)
    wrdata kick_c{$k}_t{$t}.txt in_s in_d col_s col_d out_s out_d tank
    destroy all
  end
end
.endc
.end
