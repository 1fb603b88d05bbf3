# Design failures

Each failure met while building bomvar: what was seen, its cause, and the fix. Newest last.

## First cut (tt)

1. **Input match at -6.8 dB.** The first balun (primary 400 pH, secondary 400 pH, k 0.8)
   gave Z11 = 41 + j46 ohm at 24 GHz. Cause: the balun's leakage inductance in series with
   the input. Fix: a 120 fF series capacitor at rfin (also the DC block) and the balun retuned
   (primary 450 pH, secondary 350 pH, k 0.85): S11 -34 dB at code 0, tt.

2. **Full output-node compensation cost 13 dB of gain.** An emitter-base junction of Nx=4 per
   slice gives the 0.23 fF that cancels an on signal cascode's 0.21 fF (unit bench), but it
   adds 9 fF a slice, 250 fF a side, and moved the load's resonance far below 24 GHz: S21
   fell from 13.5 to 0.5 dB. Fix: Nx=2 (0.12 fF, half the shift) and the load retuned
   (185 pH, 300 ohm in parallel): phase spread 0.66 deg and S21 13.2 dB at tt. A near-resonant
   load makes the phase more sensitive to the code (omega R dC), so the residual was checked
   on the codes bench, not only on the unit bench.

3. **Operating point lost in mismatch runs: dummy slices.** With every pin of the dummy slices
   on gnd, 6 of 30 mismatch samples stopped with "timestep too small" and a singular matrix
   at a dummy device. Cause: an HBT at zero current stalls the model's self-heating node.
   Fix: the dummies left the schematic; they are drawn in the layout, where LVS drops
   shorted dummies.

4. **Operating point lost in mismatch runs: compensation junctions.** 3 of 30 samples still
   failed. Cause: the compensation device is a reverse-biased junction with no current, the
   same self-heating stall. Fix: the five-terminal npn13G2_5t with its thermal node on gnd
   (a junction that carries no current has no self-heating to model).

5. **Mismatch samples still failed their operating point.** One in 30 at tt (sample 13):
   fixed by `rshunt=1e12` (1 Tohm from every node to ground: far above every impedance in
   the macro, its noise negligible). Then, over all five corners, 3 of 150 (slow_cold and
   fast_hot), each after several minutes of gmin and source stepping; the same runs with
   the switch cell replaced by ideal sources converged at once, so the switch cell's MOS
   network was the hard part. Fix: `gmin=1e-10` and `pivtol=1e-15 pivrel=1e-5` in the
   simulator options (signoff/bomvar.toml); the failed samples then converged in 30 to 40 s.

6. **Switch cell shorted vb_on to vb_off at each change.** The first cut drove each base net's
   two PMOS selectors from plain inverters, so both conducted during a change: 0.37 to 0.54 mA
   peak, about 1.7 pC a sig on/off pair against 0.5 pC of base-net charge (the design review, R7: the rail
   dip). Fix: a cross-coupled NAND pair per base net (break-before-make); the leakage is now
   about 0.015 pC. (Replaced later by a feed-forward form: 13.)

7. **S21 at slow_hot 9.66 dB, below the 10 dB row** (signoff run, schematic, iref 160 uA,
   4.2 mA a side). Cause: the input pair ran below the design's 4.5 mA a side (bomvar design, 4), and slow_hot
   has the lowest fT. Fix: iref 180 uA (4.5 mA a side): S21 10.40 dB and NF 5.21 dB at
   slow_hot, 18.9 mW at tt (`signoff sim signoff/bomvar.toml codes noise power --corner
   slow_hot,tt --at iref=180e-6`, before the change was made in benches/macro.inc).

## Benches and tools

8. **Power bench.** ngspice's control language cannot read `.param` values (`vdd`), and a
   B source cannot sense an inductor's current. Fix: the power is a B source on
   v(vdd) i(vdd) + v(vddd) i(vddd), averaged by `.meas`; the input-stage currents are `.meas`
   of the Le branch currents.

9. **Logic bench's last line.** `$finish` with no argument prints its own line after
   `failures = N`. Fix: `$finish(0)`.

10. **Switch bench.** In a `.control` block, `let a = b > 0.5` is read as output redirection.
   Fix: `gt`.

11. **A test of the reduction tools** checked a lone series resistor through its Z matrix,
    which does not exist for that network (it read 2.88 ohm). Fix: the Y matrix against 1/R.

12. **Stability bench ports on the enable nets.** The first stability deck named its port
    nodes d2 to d4, which benches/macro.inc already uses, as global nets, for the dump
    enables: the ports were silently tied to them and gave plausible, wrong S-parameters.
    Fix: the port nodes are pt2 to pt4.

## Corners (first full sign-off run)

13. **Operating points lost at fast_hot, even without mismatch** (CI run of the first cut:
    the stability bench at fast_hot, one of 24 operating points; one steps sample). Every
    operating point needed gmin stepping; with the switch cell's cross-coupled NAND pairs
    cut open, all converged and the run took 146 s in place of 360 s, so the regenerative
    loops of the break-before-make drive were the cause. Fix: each selector gate is now a
    NAND of a level and its copy delayed by a slow inverter (0.3u/4u), feed-forward with no
    latch: a selector still turns off at once and on only after the delay. The failing
    fast_hot stability run then converged at every point with no failed gmin stepping, and
    the switch bench holds (no faults; 7.2, 5.6 and 8.6 uA at tt, slow_cold and fast_hot).
    A transient of the switch cell alone (scratch, not a bench yet: segment 0 on and off,
    1 pF a base net) drew 0.513 pC (ff, 85 C) and 0.515 pC (ss, -20 C) through vb_off
    against the 0.5 pC that the two base nets move, as little as the latch form.

## Corners with margin

14. **The reference pin sat two Vbe up.** QREF with a stacked beta helper put iref at 1.58 V
    at tt and 1.68 V at slow_cold (vdd 1.425 V): fed from a PMOS mirror at vdd, as on the
    chip, the macro would not bias. Fix: the pin is QREF's collector and sits at QH's Vbe
    (plus 50 mV on RH); QH drives vbias through a PMOS mirror (MH1, MH2), so the 57 bases on
    vbias are fed from vdd. The benches now feed iref from a kit sg13_hv_pmos mirror at vdd.
    Headroom (vdd less the pin) 0.60 V at slow_cold, 0.68 V at tt (power bench).

15. **The new helper loop oscillated.** Its first form (QH undegenerated, 0.6 pF across
    QREF) rang up at about 28 MHz after a 10 % step of iref (a transient of the power
    deck at tt): the loop crossed above vbias's second pole, gm(QREF) / C(vbias). Fix: RH,
    about 1 kohm, takes QH's gm to 0.7 mS, and CC is 2.4 pF (40 um square): the same step
    now overshoots by 15 % at tt and 19 % at fast_cold and settles.

16. **Operating point lost with the new loop.** With RH and the 2.4 pF CC, a scratch operating
    point at tt failed every homotopy (dynamic and true gmin stepping, source stepping,
    transient start) with NaN at every node. Cause: the loop's pin is a high-impedance node
    with an all-off state (QREF, QH and the PMOS mirror cut off) that Newton did not leave.
    Fix: RST, about 23 kohm from the pin to vbias (1 uA, under 1 % of iref): the operating
    point converged at tt in 3 s, and every bench since has converged at all five corners.

17. **Tuning after the compensation was halved.** With the compensation junction at Nx=1,
    the estimated wire loads and the spirals' own capacitance, a 220 pH load peaked code 0
    at 21.8 GHz at slow_hot and 24.1 GHz at fast_cold (codes bench's wide sweep), leaving
    10.4 dB at 24 GHz at slow_hot; the peak moves about +-5 % over the corners, with the
    HBTs' capacitance. Fix: 190 pH, which puts slow_hot's peak at 23.6 GHz.

18. **S11 at -11 dB once the input lines carried their wire loads.** 20 fF on each input
    and emitter line and the balun's own capacitance moved the match: S11 -10.8 to -11.9 dB
    over the corners. Fix: DC block 11 um square (about 180 fF, was 120 fF), primary 360 pH
    and secondary 380 pH (were 450 and 350), Le 50 pH (was 60): S11 -16.0 dB, S21 12.71 dB
    and NF 4.67 dB at slow_hot (codes and noise benches).

19. **Operating points still take one dynamic gmin stepping.** A lone npn13G2 whose Vbe is
    0 V or reverse (selft=0 too) needs gmin stepping in ngspice; with Vbe 0.3 V or more it
    converges directly (scratch decks on this machine). The cause is in the kit model's
    quasi-saturation (a copy of the kit's npn13G2 without hrcf, or without vo, converges
    directly when off; the kit's model is not changed). The compensation junctions are such
    devices by design, and with them removed the bias loop and the switch cell each still
    blocked direct convergence in runs outside CI. Cause of the cost, measured: the first-cut
    switch cell (42 MOS a segment, 210 in all) took about 1.3 s of a 2.2 s operating point.
    Fix so far: a switch cell of 24 MOS a segment (one asymmetric gate for each selector in
    place of the delayed NAND pairs; 21), and selft=0 on the cascodes and compensation
    junctions (their rise is at most 1.5 K). One steps sample at tt, run alone by ngspice on
    this machine: 10.0 s of CPU, against 20.5 s for the first cut's (operating point 2.2 s).
    A 26-MOS form (with the complements sig_level_n and dump_path_n) was as safe but took
    18.4 s: its operating point alone needed gmin stepping and took 4.0 s in the macro.
    Direct convergence is not reached: pending.

20. **Measurements of convergence outside CI read the wrong stream.** A script that counted
    ngspice's "gmin stepping" notes in its standard output saw none and reported direct
    convergence: ngspice writes those notes to standard error. Fix: read both. Also, a
    base-net name with an index (xdut.sb[0]) can't be read in a .control block: the switch
    and unit benches instantiate the cells themselves, wired as in spice/bomvar.spice.

21. **A switch cell of 18 MOS a segment lost its break-before-make.** Its selector gates were
    driven by inverters with a strong pull-up and a weak pull-down, fed in chains (an
    on-gate inverter fed from the slow, falling off-gate), on the idea that an on-gate
    inverter trips above the level at which the off-selector conducts. It does not: the
    hv PMOS threshold put that trip near 0.6 V, and a segment's change moved 0.61 pC (tt)
    to 0.76 pC (ff, 85 C) from vb_on to vb_off against the 0.14 pC that its two 0.5 pF base
    nets need (scratch transient of the cell alone). Fix: each selector gate has its own
    asymmetric inverter fed from a full-swing level (sig_level, sig_level_n, dump_path,
    dump_path_n), so every turn-off is fast and every turn-on slow: 0.15 pC at ff, tt and
    ss for the same change, as the first cut's 0.144 pC. Then, for a cheaper operating point
    (19), MSOFF's gate inverter is fed from sig_shifted_n and MDOFF's gate is a NAND of the
    same inputs as dump_path, so no complement is needed: 0.15 pC still (ff, tt, ss), 24 MOS
    a segment in place of 42.

22. **Operating point lost in the unit bench at slow_hot** (with the 24-MOS switch cell, code
    0, no mismatch): "singular matrix" at the internal base and collector nodes of two
    compensation junctions at the first iteration, then "The temperature limiting function
    received NaN" in dynamic gmin stepping, then true gmin, source stepping and the
    transient start all failed. gmin 1e-9, rshunt down to 1e9, other pivot tolerances and
    gear did not help; any small change elsewhere (selft on another group) let it pass,
    so the path is fragile, not the circuit wrong. Fix: `gminfactor=3` (dynamic gmin
    stepping in finer steps; ngspice's default is 10) in the simulator options: the case
    converges in 4 s, and steps and unit (2 samples and nominal at all five corners) all
    converged, in 154 s of CPU against 259 s before (signoff sim ... steps unit --corner
    all five --samples 2).

## The drawn core (first layout pass)

23. **The ballast could not be drawn.** 1 um x 0.4 um is under the kit's least rppd length
    (Rppd.e, 0.5 um); the PCell silently drew 0.5 um. Fix: 1.15 um x 0.5 um, the same 173 ohm,
    in the schematic and the drawing alike.
24. **Collector line 146 fF on the first drawing, against a 20 fF estimate.** Two kit npn13G2
    cascodes side by side with shared rings take 11.6 um a column, so each line is 348 um long,
    not 140; vdd also ran 0.6 um away. Fix, in part: a narrower line, vdd moved away, the line
    on TopMetal1 (119 fF before the neutralising plates). Line length is still the limit.
25. **Phase spread 11.8 deg on the first extraction** (schematic 0.65 deg). Cause: each unit's
    emitter node under the cascodes (up) coupled about 1 fF into the collector line; it carries
    the unit's signal when the unit is dumped too, so it leaks a constant current into cp.
    Fix: the up strap moved and passed under cp on Metal1 beneath a vdd patch (0.37 fF a unit),
    and xp/xn neutralising plates (about 8 fF) under stubs of cp/cn at the row ends: the core
    row at fast_cold went from 7.03 to 2.65 deg, for about 1 dB of S21 and 0.35 dB of NF.
26. **Collector line on Metal3 cost 3.6 dB.** Its 2.1 ohm stands in series with the core's own
    output capacitance inside the load tank. Fix: TopMetal1, 0.26 ohm at the port.
27. **An interleaved column order moved the phase 2.4 deg** in the per-column ladder (segment 4
    at the centre). Fix: an order in which every segment has about the same mean-square distance
    from the centre.
28. **Core bench selectors.** B-source selectors on the base nets held 1.27 and 1.00 V instead
    of vb_on and vb_off; the cause was not found. Fix: 1 ohm / 1 Gohm resistors.
29. **The macro on the extracted core: S21 6.36 dB, NF 6.85 dB at slow_hot** (schematic with
    estimated wire loads 10.02 dB, 5.31 dB; with the lines' series R and L at the ports, 2.16 dB
    and 9.03 dB). Cause: the drawn wiring, cp 129 fF, xp 84 fF, ep 85 fF, inp 48 fF, about four
    times the estimates; with the load's Q fixed at 10 its parallel resistance at resonance is
    Q / (omega C), so no retune of the load alone recovers the gain (150 pH: 9.67 dB). Fix: a
    second, compact drawing (below).

## The drawn core (compact drawing)

Figures from `signoff extract signoff/core.toml bomvar_core` (wiring capacitance of each line,
summed over its neighbours), `signoff run signoff/core.toml` (the core's phase spread) and
`signoff sim signoff/bomvar.toml codes|noise --corner slow_hot -j 2`.

30. **Where the first drawing's capacitance came from.** Magic's IHP rules charge every metal
    edge about 30 to 37 aF/um to the substrate, whatever the width, and each npn13G2 PCell
    brings its own pins (one extracted alone: emitter 0.35 fF to the substrate, 0.14 fF to each of base and
    collector). So each line costs about 22 to 26 fF for its 336 to 348 um of length alone,
    and each strap's two edges cost about 70 aF/um: the first drawing's straps from the
    devices to lines beside the rows (8 um from the compensation emitters to cp, 9 um from the
    input emitters to ep, 5.7 um from the ballasts to the input collectors) made 16, 17 and
    11 fF of cp, ep and xp; the vdd line 1.6 um beside cp and a vdd patch under it 24 fF of cp;
    the xn and xp risers of the neutralising plates, 1 um apart over 36 um, 6.8 fF of each.
    Fix: each line over the pins it takes (cp over the compensation row, ep over the input
    units, xp on the ballasts' top contacts, inp over the base pins), vdd on Metal3 over the
    cascodes' collector pins, ep on TopMetal1, lines only as long as their outer taps, risers
    4 um apart, one via a level in the stacks. cp 129 -> 95 fF, xp 84 -> 69, ep 85 -> 58,
    inp 48 -> 40. What is left is mostly the row's length and the devices' own pins.
31. **cp and ep within the extraction's 8 um halo doubled the phase spread.** With the input
    row moved down, ep's edge came 7.98 um from cp's: Magic then coupled them 6.2 fF and the
    core's phase spread at fast_cold went from 4.0 to 7.7 deg (16 um plates, the circuit
    before the tank and match were retuned) (a wider ep or cp, 6.4 and
    6.6 deg). Fix: ep's edge 8.2 um from cp's. The real coupling at 8.2 um is not zero: the
    phase row leans on a spacing that the extraction's halo decides.
32. **vdd over the up nodes cost gain and noise.** A 3.2 um vdd line over the cascodes'
    emitters, with a Metal3 finger over each up strap, took 0.5 fF off up's leak into cp but
    cost 0.26 dB of S21 and 0.18 dB of NF at slow_hot (the up nodes' C to vdd). Fix: vdd
    1.6 um wide beside the emitters, no finger.
33. **The neutralising plates cost gain.** Each 4 um of plate past the line ends costs about
    0.35 dB of S21 and 0.15 dB of NF at slow_hot; without plates and risers (xp 49 fF, S21
    +1.2 dB) the core's phase spread is 5.9 deg at fast_cold. Fix: 8 um plates (2.6 deg).
34. **The lines' series L still costs more than their C.** At slow_hot on the compact drawing,
    setting the ports' R and L to zero gains 3.6 dB of S21 and 1.4 dB of NF (on the circuit before
    the tank and match were retuned, 16 um plates: collector lines 2.2 dB, emitter lines 1.05 dB, input lines 0.26 dB; of
    the collector lines' 2.2 dB, 1.9 dB is their 21 pH). L/12 of a centre-fed line is set by
    the row's length; not fixed (a row folded in two, each half fed at its centre, would
    about halve it).
## Retune around the drawn core

35. **The load was tuned for a collector line the drawing does not have.** On the first
    drawing, code 0 peaked at 19.2 GHz at slow_hot (11.7 dB there, 0.98 dB at 24 GHz;
    `signoff sim signoff/bomvar.toml codes --corner slow_hot -j 2`). Cause: the 190 pH load
    was centred on the estimated 30 fF line, and the rppd beside each spiral (about 300 ohm)
    halved a tank whose own R, Q / (omega C), had already fallen with the added capacitance.
    Fix: the rppd is gone (the spirals' own Q = 10 loss sets the tank's R) and the load L is
    centred on the drawn line. On the core's schematic with the compact drawing's target line
    capacitance and half the first drawing's port R and L, 160 pH at slow_hot: S21 10.72 dB
    and NF 5.38 dB with the rppd, 14.30 dB and 4.88 dB without it (phase spread 1.45 and
    1.95 deg). On the compact drawing as merged (cp 105 fF), 133 pH centres it: code 0 peaks at
    24.0 GHz at slow_hot and 26.1 GHz at fast_cold, and S21 at 24 GHz is 15.13 and 14.87 dB at
    slow_hot and fast_hot, the least two (`signoff sim signoff/bomvar.toml codes noise power
    unit switch stability powerup --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0
    -j 2`).

36. **NF over its limit once the load was centred on a drawing.** With the load centred (133 pH)
    on an earlier state of the compact drawing (16 um plates; cp 111 fF, xp 75, ep 58, inp 40 fF;
    inp's port R 2.3 ohm; drawn and extracted from a copy of its script), slow_hot gave
    S21 12.39 dB and NF 5.91 dB. Cause, from ngspice's noise contributions at code 0: the input
    units 37 %, the signal cascodes 18 % (their noise no longer returns through the other units
    once xp's capacitance shunts it), the buffer 12 %, the balun 10 %, inp's series R 6 %, the
    load 4 %; and the match, set for power with 50 pH of Le before the drawn emitter line added
    its own L, was not the noise match. Fix: the input network re-optimised for NF at slow_hot on
    that extraction (a grid of 117 points over lp, ls, Le and xcs, a scratch deck of `ac` and
    `noise` at 24 GHz, code 0): lp 480 pH, ls 520 pH, Le 20 pH, xcs 20 um square (about 600 fF),
    the windings' own C with their L. `signoff sim` on the same extraction, slow_hot: S21
    14.07 dB, NF 5.16 dB, S11 -26.7 dB; fast_cold K >= 621, mu >= 1.001 (at 0.1 GHz), S11
    -17.4 dB. On the compact drawing as merged (same command as in 35), NF 4.97 dB at slow_hot,
    S11 -17.0 dB at fast_cold, the worst corners. Attempts on the way (the earlier state,
    `signoff sim` codes and noise at slow_hot): ls 460 / 560 / 680 pH at Le 50 pH, NF 5.73 /
    5.64 / 5.64 dB (S11 -18.5 / -12.7 / -10.0 dB); Le 35 and 25 pH at ls 560 pH, 5.47 and
    5.36 dB (S11 -10.6, -9.3 dB).

37. **Input units below the reference's current.** The drawn emitter line adds its own DC
    resistance (about 0.3 ohm at its port) to Le's 0.3 ohm, which RREF (about 8 ohm, 28 x 0.3)
    did not count: 4.52 mA a side at tt in place of 28 x iref (4.8 mA). Fix: RREF and RVB rsil
    2 um x 4.5 um, about 20 ohm: 4.80 mA a side, 19.5 mW at tt; at slow_hot NF 5.16 -> 5.05 dB,
    S21 14.07 -> 14.54 dB (that earlier state of the compact drawing, `signoff sim` power at tt,
    noise and codes at slow_hot).

38. **unit_dc out of its limit on the drawn core, with the phase row met.** The first drawing
    gave dc_unit_ff -0.254 fF at fast_cold with main's circuit (`signoff sim
    signoff/bomvar.toml unit --corner fast_cold -j 2`), and the earlier state of the compact drawing
    -0.226 fF, while the phase spread there was 3.4 deg (limit 8) and the schematic gave
    +0.064 fF. Changing the compensation's bias (RX 186 -> 350 ohm, V_x 34 -> 63 mV) moved it by
    0.001 fF: not the compensation's bias. Cause: the bench drove cp alone, with cn at AC ground. The
    extraction couples cp to its own side's cascode emitters (about 10 fF in all, whose current
    returns into cp only while a unit is on the signal path) and, through the neutralising
    plates, to xn (about 10 fF, whose current reaches cn while the units are on). The two
    cancel in the differential mode, which the signal drives, and not with cn held. Fix: the
    bench drives cn at 180 degrees. The earlier state of the compact drawing: -0.051 fF at fast_cold,
    -0.019 at tt, +0.037 at slow_hot; schematic +0.022 at fast_cold; the compact drawing as
    merged, -0.137 fF at fast_cold (the least of the five corners; command as in 35), a thin
    margin, which the compensation's bias does not move (above). The limit is unchanged.

39. **The core's own gain phase spread 4.06 deg at slow_hot**, against its 4 deg bound
    (signoff/core.toml; tt 3.44, fast_cold 2.40 deg), in the first whole run after the retune
    (the datasheet, 5). Cause: the load is now the spirals alone, about 200 ohm a side where
    the bound was set with about 150 ohm, and omega R dC grows with R. The macro's phase row
    (at most 8 deg) holds at every corner, worst 4.85 deg at tt. Fix: the neutralising plates
    from 8 to 12 um (4 um gave 4.51 deg, 12 um 3.70 deg at slow_hot), for about 0.25 dB of S21
    and 0.04 dB of NF at slow_hot (`signoff run signoff/core.toml --only spec`, then codes,
    noise and unit at tt, slow_hot and fast_cold, each plate length in a scratch copy).

40. **A segment's place along the collector line moved the steps and the range.** The
    per-column ladder (layout/bomvar_core.py -rd ladder=DIR: each column on its own node of an
    R-L ladder, against the lumped R and L at the ports that every bench uses) moved the code 4
    to 5 step by +0.19 dB, the range by +0.27 dB and the phase spread by +0.29 deg at slow_hot,
    more than a tenth of their margins (the second review of the design, case 3). Cause: the
    column order matched only each segment's mean square distance from the centre, but a
    column's share of S21 is not quadratic in its distance. A column scan of the ladder form (a
    scratch copy in which each column's bases are driven on their own; S21 at 24 GHz with no
    column on, then each column alone, 29 runs) gave each column's share: 1.105 of the mean at
    the row ends, 0.849 at the centre, the phase 3.2 deg apart. Summed per code, the scan
    foretold the ladder's changes (+0.195 dB, +0.267 dB, +0.28 deg) within 0.01 dB. Fix: the
    order that makes each code's sum of shares go as its count of units, found by a search over
    mirrored orders on the scans at slow_hot and fast_cold. Ladder less lumped on the codes bench
    (both forms from the schematic's slices with the extraction's line capacitance, `signoff sim
    signoff/bomvar.toml codes --corner C -j 2` with the form in place of the core, a scratch
    copy): smallest step +0.006, +0.002, +0.003 dB, largest -0.010, -0.010, -0.012 dB, every
    step within 0.012 dB, range -0.006, -0.017, -0.017 dB, phase spread -0.10, +0.07, -0.12 deg
    at slow_hot, fast_cold and tt; S21 -0.24, -0.33, -0.33 dB alike at every code (the lumped
    twelfth is light), within a tenth of its margin. On the extracted core with the lumped R and
    L, nothing moved (slow_hot S21 14.87 dB, steps 2.91 to 3.25 dB, range 15.51 dB; the core's
    own phase row 3.69 deg), DRC and LVS clean.

41. **Direct convergence, a third attempt: a full .nodeset.** The power bench's operating point
    at tt (the deck signoff wrote, its .tran replaced by .op, ngspice run alone) took 2.2 s with
    one dynamic gmin stepping after "The temperature limiting function received NaN". With
    itl1=1000, with reltol=1e-3, or with gmin=1e-12, the direct Newton run still stopped at the
    same NaN. With a .nodeset of all 825 nets from that converged solution, it stopped there too
    and took 13.9 s: the NaN comes from the kit's npn13G2 model at the first iteration, from its
    internal nodes (which a .nodeset can't reach) on devices whose Vbe is 0 or reverse, as in
    19. Not fixed: the compensation junctions are such devices by design, and the model is the
    kit's (signoff/pending, op-direct, with the attempts of 19 and this one).

## Tests and set-up

T1. **`make -n test` ran the whole sign-off.** A dry run of `make test`, meant only to print
    the commands, started `signoff run signoff/bomvar.toml`; with no netlists built it ended
    at once (every row an error, no simulation). Cause: the signoff target's line called
    `$(MAKE) -s pending` to print the pending list, and make runs any line that calls
    `$(MAKE)` even under -n. Fix: the line prints the pending list itself (SHOW_PENDING);
    `make -n test` now only prints.

T2. **`make codes` stopped on a fresh clone once the core was drawn.** Every run row read "there
    is no file build/layout/bomvar_core.gds": signoff/bomvar.toml gives bomvar_core its layout,
    but only the signoff target drew it. Fix: codes, sim, mc, unit, stability and kick depend on
    `layout` too; `make codes` in a fresh clone with an empty HOME then printed the table.

T3. **A planted fault went uncaught because its drawing was never made.** In a fresh clone's
    .ci/run, the fault swapped_segment_bases passed step_min: its copy's `make layout` had
    printed "No such file or directory: '/tmp/rfcmim_code_pre.py'" and drawn nothing, and the
    copy simulated the GDS it had been given. Cause: the kit's PCell library writes each
    preprocessed module into the temporary folder under a fixed name and deletes it after
    loading, so two KLayout runs at once (signoff builds the fault copies side by side) take
    each other's files away. Fix: `make layout` gives each KLayout run a temporary folder of its
    own (TMPDIR), deletes the old GDS and wiring netlist first, and fails if either is not
    written again.

## The model

42. **The product of the block runs 0.076 dB off the whole macro at slow_hot** (0.023 dB at
    tt, the same at every code), in the model bench's first cut (`signoff sim
    signoff/bomvar.toml model --corner tt,slow_hot -j 2`). Cause: block run 2 biased the
    buffer from a bias cell with no input pair on vbias and its inputs at vdd; in the macro
    the input pair's base current pulls vbias, and so vbuf and the sinks' current, down, most
    where beta is least. Fix: block run 2 runs again biased at the front's operating point at
    code 0 (its collectors' and inputs' DC levels, the input pair's draw on vbias), which also
    biases the DC sweeps: 0.00074 dB at slow_hot, 0.00036 dB at tt.

43. **The model's P1dB 0.6 dB below the transistors'** at tt: -26.53 against -25.93 dBm, and
    1.7 dB more compression at -20 dBm (`python3 benches/model/crosscheck.py
    build/signoff/bomvar.sim.model/spec/model/tt`). Cause: the buffer's clip was taken from its
    DC sweep in input volts, where the DC gain (0.603) is above the 24 GHz gain (0.566), so the
    model's output clipped 6 % low; the clip is an output limit, a sink's whole current in the
    load. Fix: the clip kept in output volts, vsat2 = g0 vsat / a2 (model_fit.clip_at_rf):
    -25.91 against -25.93 dBm on the same points; 1.2 dB more compression than the transistors
    at -20 dBm remains (section 7 of the design document).

## The sequencer and its flow

44. **The flow stopped in global placement** (GPL-0301, utilization 100.6 %). Cause: the core,
    65 um square, was sized from Yosys's generic cell count (168 cells); mapped to sg13g2 the
    sequencer is 235 cells and 3,494 um2, 45 % of it in 32 flip-flops of 49 um2 each. Fix: a
    95 um core in a 130 um die, 40 % full (logic/flow/config.mk).

45. **Every slack read 0.0000 ns**, which the rows' minimum of 0 would have passed. Cause:
    OpenSTA's sta::worst_slack_cmd returns seconds, and the timing script printed it with
    four decimals. Fix: the script converts with sta::time_sta_ui (4.63 ns and 0.309 ns at the
    slow corner then).

46. **The new bench counted 35,837 failures on the clean RTL.** Cause: Icarus 13.0 returns 1
    from $isunknown of a concatenation of known signals, and 10 from $countones of an
    expression (4'b0101 ^ 4'b0001), with no warning under -Wall; a scratch module of three lines
    shows both. Fix: the bench's own unknown() and ones() functions; then 0 failures, and the
    planted fault first_slot_no_overlap gives 6,036.

## The code-change transient

47. **vb_off lifted by 52.7 mV at a code change, and the input Vce fell to 0.473 V.** The first
    runs of the code-change bench (bomvar design, 9) drove the macro from the RTL as it then
    was, which swapped every changing segment on one edge: five base nets met each rail at once
    at 5 to 0 and 0 to 5. At tt vb_off rose 52.7 mV and vb_on fell 27.8 mV; at slow_cold 52.7 and
    31.3 mV, input Vce 0.473 V (`signoff sim signoff/bomvar.toml codechange --corner slow_cold
    -j 2`); the share settled 32 to 40 ns after the strobe. Cause: the design review's R7, as
    stated there: the rails' reservoirs take the charge of five nets at once. Fix: the
    make-before-break sequencer, one segment a slot of OVERLAP + 1 = 4 cycles (bomvar design,
    8): 13.7 mV and 0.493 V at slow_cold, settled in 228 ns; worst over the five corners 13.7 mV,
    0.493 V, 236 ns. The rail row's limit (30 mV) was set from the off and on devices' ranges
    before that run, and was not moved.

48. **ngspice hung when the sequencer's compiled file was missing.** With sim_args naming a
    file that did not exist, Icarus printed "Unable to open input file", the transient ran on
    with the enables unknown, and ngspice never exited (a 20 s limit killed it). A signoff run
    would have waited for its time-out. Cause: d_cosim does not stop the run when its simulator
    fails to load. Fix: the deck compiles the RTL into its run folder in its control section
    and kills its own ngspice (`kill $$`, ngspice's own process id) if the compile fails, so the
    run fails at once; ngspice reads braces and `$PPID` in a `shell` line itself, so neither
    serves there.

49. **Two runs of the flow at once failed in synthesis.** `signoff sim signoff/bomvar.toml logic
    flow --corner tt,slow_hot` ran the flow once a corner, at once, and the tt run lost a log
    that the other run had moved away (the review of the signed-off macro, G6). Cause: the flow
    bench worked in build/logic/flow and the logic bench in build/logic, whoever ran them, so
    the runs shared files. Fix: when signoff runs them ($SIGNOFF_DIR set), each works only in
    its run folder: the flow under $SIGNOFF_DIR/flow, the logic bench's compiled bench, log and
    code table in $SIGNOFF_DIR; build/logic only from make alone, where make signoff writes the
    code table that the rebuilt check reads. The same command, with -j 2, then met every logic
    and flow row in both runs and wrote nothing into build/logic.

## The bias loop, the spirals' rows and CI's time

50. **Faster operating points lost a mismatch sample.** Every operating point takes one dynamic
    gmin stepping (19), about 3 s of a steps sample's 17 s of CPU a code on this machine. Tried
    outside CI, each on `signoff sim signoff/bomvar.toml steps unit -j 6` (150 samples, the
    unit bench at five corners): ngspice's default gminfactor (10, in place of 3) and
    `noopiter` (no direct Newton attempt before the stepping), which took a tt sample from
    23.9 to 13.1 s of CPU, lost fast_hot sample 15 ("Transient op failed" after every homotopy,
    from the NaN of 19); `noopiter` with gminfactor 3, 17.0 to 14.1 s, lost fast_hot sample 24
    the same way. Cause: the path through the stepping is fragile (22), and each change of it
    moves which sample fails. Kept: the options as they were (gminfactor=3 alone); the steps
    bench's cost stands, and CI's CPU with it (the pending list, ci-cpu).

51. **The kick bench ran 0.8 ns past what its figure needs.** Its windows were 0.5 ns wide and
    1.5 ns apart, the transient 2.25 ns at 1 ps steps; 14 transients a corner, about 30 s of
    CPU each on this machine. The circuit's ring (Q about 5 at 24 GHz, late over early 3e-3 at
    tt) has died within a few hundred ps. Fix: windows 0.3 ns wide, the late one 0.87 ns after
    the early one, and the transient 1.45 ns: 21 s a case. The row (ring, at most 0.1) is
    unchanged and the gate is tighter: a mode must now decay tenfold in 0.87 ns (Q under about
    30 at 24 GHz, 120 at 100 GHz, in place of 50 and 200). ring_ratio_max at tt 5.8e-3. The
    reduction's windows now take both ends on the resampling grid (np.linspace), since with a
    0.3 ns window the 0.25 ps by which np.arange's grid missed the centre read 0.6 % on the
    test cases' pulses.

## The shielded core and the drawn buffer

52. **A coupling that only a wider halo saw, and a residual that plates alone can't centre.**
    cp and ep ran 8.3 um apart on TopMetal1 for 340 um: the kit's 8 um halo saw no coupling,
    a 16 um halo 6.05 fF (the review of the signed-off macro, G1). Fix: a grounded TopMetal1
    shield midway between them (1.64 um, 3.3 um from each), joined to the gnd frame on Metal5
    at its ends; the 16 um extraction then couples cp to ep by 0.11 fF (cn to en 0.11) and takes
    2.0 fF of cp's capacitance to gnd away, 1.0 fF of which it puts on the base nets; no named
    pair moves by more than 4.3 fF (db[0] to gnd) (bomvar design, 5: the wider-halo run).
    The shield added 6 fF to the line (258.6 to 264.6 fF at tt) and moved unit_dc by
    +0.012 fF at every corner, to -0.080 fF (fast_cold) .. +0.016 (slow_hot); the phase
    spread was 3.82 deg at tt, 3.91 at fast_cold.
    Tried outside CI, each with `signoff sim signoff/bomvar.toml unit codes --corner C -j 1`
    on the drawing with `-rd neut=UM` (the load at 127, 129 and 131 pH): plates of 16 um gave
    unit_dc -0.007 fF at tt, -0.037 at fast_cold, +0.047 at slow_hot and spreads 3.00 and
    3.32 deg (tt, fast_cold); 18 um +0.012, -0.016, +0.062 and 2.70, 3.02 deg; 20 um +0.030,
    +0.005 and 2.44, 2.79 deg, for 0.85 dB less S21 at slow_hot than 12 um. Each 4 um moves
    unit_dc by about +0.04 fF at tt and fast_cold and +0.03 at slow_hot; the residual's width
    over the corners narrows only slowly (0.096 fF at 12 um, 0.084 at 16, 0.078 at 18, 0.073
    at 20) while its centre moves by about 0.01 fF a um, so no plate length puts all five
    corners in the +-0.04 fF window (at 16 um, where it is centred, it is 0.084 wide). The part
    that moves with the corner is, as far as these runs show, the devices' (the on cascode's
    collector junction against the compensation's emitter junction, which the hbt corners
    scale apart). Kept: 20 um and the load at 129 pH (with the drawn buffer, `signoff sim
    signoff/bomvar.toml codes spirals noise unit --corner C -j 2` at each corner): unit_dc
    +0.005 fF (fast_cold) to +0.078 (slow_hot), within the window at four corners; the phase
    spread at most 2.75 deg (fast_cold), and with the spirals 10 % low or high at most 2.96
    deg (slow_cold, low), under 3 deg everywhere; 0.22 dB of S21 and 0.02 dB of NF at
    slow_hot against 18 um. The window at slow_hot stays on the pending list (phase-residual).

53. **The core's gain phase read 359.4 deg at fast_cold.** With the plates at 18 um the core's
    gain (gm bench, signoff/core.toml) lies near 180 deg at fast_cold, and its six codes fell
    either side of the wrap (-178.5 .. 178.7 deg): the bench took the spread from the raw
    phases. Fix: each code's phase against code 0's, taken back into -180 to 180 deg before
    the largest and smallest: 2.76 deg there.

54. **The output's S22 at -9.7 dB at fast_cold.** The follower's differential output is 52 to
    104 ohm over the corners (the review of the later work, H2). Fix: a step-up to 100 ohm, a
    series spiral from each DC block's far plate to the pin (lumped, Q = 10) and a shunt MIM
    at the pin, drawn in the buffer. From the codes bench at slow_hot and fast_cold
    (`signoff sim signoff/bomvar.toml codes --corner C -j 1`, the drawn buffer): 150 pH with
    7.3 um MIMs (the review's estimate) gave S22 -10.8 dB at slow_hot; 190 pH, 6.6 um -13.5 and
    -15.7 dB; 220 pH, 6.2 um -14.9 and -13.8; kept 200 pH, 6.4 um: -14.3 dB (slow_hot) and
    -14.9 dB (fast_cold), for about 0.6 dB of S21 at slow_hot (13.56 dB).

55. **Why every operating point steps gmin.** A deck of one npn13G2 at the kit's typical
    models with its base and emitter on gnd and its collector at 1.5 V (an off device, as the
    compensation junctions, the dummies and every dumped or switched-off segment are) prints
    "The temperature limiting function received NaN" on the first Newton iteration and goes
    to dynamic gmin stepping; the same device at 0.85 V of Vbe converges directly. A steps
    sample with the code changed by `alter` on the enables' sources in place of `alterparam`
    and `reset` still stepped gmin six times (22.7 against 21.2 s of CPU, the same vd to
    1e-9), since every new operating point starts again from the junctions' initial values;
    `gminsteps=0`, with and without `srcsteps=1`, and `gminsteps=10` each took 160 to 190 s
    and lost the operating point. The cost stands (pending: op-direct, ci-cpu).

56. **Two figures moved by more than a tenth of their margin on the 16 um extraction.** With
    the step-up and the 20 um plates in, the wider-halo run (bomvar design, 5) moved nf_lhi at
    slow_hot from 5.310 to 5.282 dB (0.15 of its margin) and s21_max_lhi there from 11.14 to
    11.27 dB (0.12), both toward the safe side; the same moves on the drawing before (-0.027
    and +0.135 dB) were within a tenth of the wider margins it had then. Cause: the shield holds
    the coupling (cp to ep 0.11 fF), but the wider halo still takes about 2 fF of cp's own
    capacitance to gnd away, and with every spiral 10 % high the tank at slow_hot sits on its
    skirt at 24 GHz. Tried: the load at 125 pH in place of 129, to move the skirt: S21 with the
    spirals high at slow_hot 11.96 dB and NF 5.22, but NF with them low 5.473 dB (0.03 from its
    limit); dropped. A second TopMetal1 gnd shield on cp's inner side, 3.3 um from its edge
    (with 18 um plates and the load at 126 pH, `signoff sim` of the halo copy and of
    signoff/bomvar.toml, spirals and noise at slow_hot): s21_max_lhi moved 11.23 to 11.34 dB
    (0.09 of its margin), nf_lhi 5.302 to 5.277 dB (0.13); dropped, as it added 6 fF to the
    line and left nf_lhi past a tenth: the halo's change is spread over the capacitance to gnd
    of ep, xp, vdd and the base nets (2 to 4 fF each), not cp's alone. Not fixed (the pending
    list, halo-margin).

57. **The model bench lost its operating-point line at slow_hot in CI.** front.sp echoes
    "model_dc v(cp) v(cn) v(inp) v(inn) i(vmvb)" and the bench read it from ngspice's log, where
    its output and its error stream were written together: in the CI run of the drawn buffer
    the line came out as "model_dc 1.49766 1.49766 0.7642 0.7642 2.9Note: Starting dynamic gmin
    stepping", cut by the next analysis's note, and the bench stopped (model_s21 and p1db gave
    no value at slow_hot). Cause: the two streams in one file, a race that earlier runs won.
    Fix: the bench writes the output to the log and the error stream to log.stderr, and reads
    the printed lines from the output alone.

58. **The fine stage's loss took S21 with every spiral 10 % high under its limit.** Three
    bits of 0.5, 1 and 2 dB in cascade, each with its own series switch, were set aside by
    reckoning: at 24 GHz an sg13_lv_nmos's Ron x C of about 0.3 ps makes each series switch
    cost loss and capacitance together (bomvar design, 11). The first cut of one bridged-T a
    side, at the top level after the buffer's step-up, gave S21 at code 0 11.20 dB at slow_hot
    (13.33 without it) and S22 -6.9 dB (the word bench's first form, code 0, fine 0 to 5): the
    bridge fingers' 70 fF a side sat beside the step-up's 65 fF shunt MIMs at the input and
    unmatched at the output. Fix: the buffer's shunt MIMs removed (the stage's input
    capacitance takes their place), a 150 pH output coil a side, the bridge at 4.5 ohm at
    fine 0: S21 12.32 dB at slow_hot, S22 -15.7 dB. Tried: the stage before the step-up, at
    the DC blocks (S21 at slow_hot 11.69 to 11.93 dB, S22 -6.7 to -9.9 dB with the step-up
    at 120 to 250 pH); bridges of 2.5 to 6 ohm (S21 at slow_hot 11.79 to 12.27 dB, no better);
    half the shunt at fine 0 (0.04 dB). S21 with every spiral 10 % high at slow_hot was then
    10.02 dB; the load went from 129 to 128 pH (10.23 dB there, NF with them 10 % low 5.41 dB
    at slow_hot; at 127 pH 10.44 and 5.44 dB). `signoff sim signoff/bomvar.toml spirals noise
    --corner slow_hot` for each.

59. **A gate net shared by the P and N halves loaded each side with its whole gate
    capacitance.** The fine stage's first deck fed each finger pair's gates (P and N) from one
    resistor: S11 -1.5 dB and 6.9 dB of loss at fine 0 (the stage alone between 100 ohm ports,
    tt). Cause: for the differential signal the shared gate net is a virtual ground, so each
    side's gate capacitance, about 0.5 fF/um of the 200 um a side, went to ground. Fix: every
    finger has its own gate resistor on each side (S11 -6.3 dB with the capacitance then left,
    which the step-up and the output coil absorb).

60. **The fine total spread 0.19 dB over the corners with narrow shunt fingers.** The shunt
    fingers were first single devices 0.44 to 0.57 um wide at 0.13 um: F5 at code 0 came to
    2.446 dB at slow_cold and 2.640 at fast_cold (bridge fingers 4 um wide), over the 2.55 +-
    0.1 dB row at slow_cold. Cause: the design rests on bridge and shunt moving together over
    the corners, and a narrow finger's Ron moves 9 % more than a wide one's at slow_cold and
    5 % less at fast_cold (W 0.5 um against 100 um at 0.13 um, op at 10 uA; a 0.52 um long
    finger moves 19 % less at slow_cold). Fix: every finger 2 um wide, the shunt as stacks of 3 to 5 single
    2 um fingers in series: F5 2.51 to 2.56 dB over the five corners.

61. **The settings' input reflection moved by 0.058 at fast_cold.** The fine bench's
    fine_match (the largest change of the stage's input reflection from fine 0, 23 to 25 GHz)
    was 0.058 at fast_cold with rsil arms, over the 0.05 of H2; the change's real part followed
    the arms' corner (+0.022 at slow_hot, -0.040 at fast_cold at fine 5). Cause: the arms set
    the bridged-T's match, and rsil moves by +-11.5 % over the corners (1 um x 6.1 um, heads
    included). Fix: rppd arms, 4 um x 0.5 um (+-6.5 %): 0.0497 at fast_cold, 0.025 at the others,
    in a fine bench that drove the stage and coil without the top level's 5 fF line estimates
    at the stage's input and output. With them (the bench now takes the top level's
    bomvar_output_fine): 0.0519 at fast_cold, not met. Tried after: the always-on shunt stack S0
    widened from 1.8 um to 2.0, 2.2 and 2.4 um (0.049, 0.047 and 0.045 at fast_cold), for
    0.05 to 0.15 dB more loss at fine 0 with S21 at slow_hot, every spiral 10 % high, 0.16 dB
    over its limit: not taken. Listed (the pending list, bomvar:spec:fine_match).

## The sign-off's cost and the review's repairs

62. **The steps bench re-expanded the netlist for every code.** Each `alterparam` and `reset`
    between codes rebuilt the whole netlist, about a sixth of a steps sample's CPU. Fix: the
    codes set by `alter` on the enables' sources, their values from the sequencer's table,
    which spice/codes.spice now also carries as control vectors (`.csparam sig_mask_cK`, ...);
    the same for the model bench's whole-macro run and the stability bench. One sample at tt,
    ngspice alone: 37.2 to 32.4 s of CPU, vd the same to 1e-10.

63. **The word's smallest join two coarse-step sigmas from its row** (the review of the drawn
    buffer and the gain word, L2). word_step_min was 0.298 dB at slow_hot, the smallest coarse
    step (2.827 dB) less F5 (2.528 dB). Fix: the stage's steps sized for 0.474 dB in place of
    0.479 (bomvar design, 11), fine 0 unchanged: F5 2.493 to 2.501 dB, joins 0.326 (slow_hot)
    to 0.635 dB (slow_cold) in the CI run of ac6f6d2. A first try at 0.470 dB left F5 lower by
    about 0.02 dB (a five-corner check made before the model bench's supplies were mended, 66). The word under mismatch at slow_hot, 30 samples (a scratch copy of
    signoff/bomvar.toml with the model bench's macro.sp as a deck, run once outside CI): the
    smallest join over the samples 0.222 dB (sample 29), the largest 0.632 dB (sample 15), every
    sample inside 0.2 to 0.8 dB.

64. **The model's compression 1.6 to 1.8 dB optimistic** (L1). Its DC sweep put 100 ohm
    across the buffer's outputs and referred the clip to the input through a2, the gain to the
    pins, which holds the step-up's transformation and the fine stage's loss: against a 24 GHz
    transient of the transistors the model read -24.83 against -26.66 dBm at tt. Fix: the
    sweep into Re(Z_L), the load the cell's outputs see at 24 GHz (82.6 ohm at tt, from block
    run 2), its clip a current referred to the input through the 24 GHz transadmittance, the
    stage's loss after it. Then, from the same four powers: tt -27.09 against -26.66 dBm (0.43
    dB, row p1db_model), fast_cold -26.98 against -26.33 (0.66 dB, outside CI). The model now
    compresses more sharply than the transistors past P1dB (its curve is static).

65. **Cheaper operating points, tried and not kept.** Every operating point still steps gmin
    (19, 41, 55). On one steps sample at tt (six operating points, ngspice alone): KLU in place
    of Sparse 2025 against 719 iterations for one point, 64 against 37 s; gminfactor 5, 4758
    iterations for the six (3 gives 4619); gminfactor 10, 3663 (the path that lost a sample,
    50); noopiter 4217 (lost a sample, 50); itl1=5 the same 4619 (the direct attempt already
    ends at its NaN). In the kick bench KLU's operating point takes 1918 iterations and Sparse's
    613, but Sparse's transient 35 s against KLU's 26: no gain either way.

66. **The model bench ran every corner at the typical supplies.** model.py put the corner's
    header before the deck, whose feed (benches/feed.inc) sets vdd = 1.5 and vddd = 1.2 later,
    and ngspice keeps the later value: the whole macro's S21 at code 0 at slow_hot read 12.71 dB
    in the model bench against 12.25 in the codes bench. It came to light when the word's rows
    moved to the model bench's run (word_step_min at slow_hot 0.324 against the word bench's
    0.298). Fix: the corner's .param lines once more after each transistor deck's body, as
    signoff does for a plain deck.

67. **The lines' mutual inductance went negative** (L3). layout/lines.py used the long-line
    form, M = 2e-7 l (ln(2 l / d) - 1 + d / l), good only for d much less than l: rl('TM1',
    1.64, 5, 40) gave -4.1 pH, the buffer's op line 4.4 pH for 6.1. Fix: the exact form and the
    short-bar term in the self inductance, L > 0 asserted (tests/test_lines.py); the wiring
    netlists remade (the core's lines move by 0.1 to 0.3 %, the buffer's short lines from 4.4
    to 6.1 pH and from 1.2 to 2.9 pH).

## The drawn bias cell

68. **Two of the bias cell's schematic sizes could not be drawn.** The reservoirs CON and COFF
    were one 80 um square MIM each (6400 um2), over the kit's largest MIM (5625 um2, MIM.g),
    and RX was rppd 1 x 0.45 um, under the kit's least length of 0.5 um: the PCells drew them
    and DRC flagged both. Fix, the schematic and the drawing alike: each reservoir two 80 x 40
    um MIMs in parallel (the same 9.6 pF), RX 1.1 x 0.5 um (the same squares, about 186 ohm).
    The rails' estimated wire loads came out with the drawing; on the extracted cell the codes
    bench at tt moved by at most 0.002 dB (S21 at code 0 16.058 to 16.060 dB) and the cell's
    own row, bias_off_step, is 251.8 mV at its worst corner (fast_cold) against 220.

69. **The operating point with the junctions held off, and a coarser stepping in the steps
    bench** (op-direct, ci-cpu). The kit's npn13G2 is a VBIC instance inside a subcircuit, and
    ngspice's `alter @q.<path>.qnpn13g2[off] = 1` holds one off for the first iteration: a
    device alone converged in 4 iterations in place of 139. On one steps sample at tt (six
    operating points, ngspice alone, a scratch copy): all 247 VBIC instances off, 3701
    iterations against 4619, still through the gmin stepping (the direct attempt ran out of
    iterations at itl1=1000); only the 72 devices under 0.1 V in the converged solution off,
    4814 (no gain); the direct attempt with the defaults ends on a singular matrix at a
    dummy's internal collector node. itl2 of 20 to 500 and itl1=10: no useful gain. Not kept.
    Kept: gminfactor 10 in the steps bench alone (its deck's own `.option`), which ran all 150
    samples at the five corners (the whole bench, run once outside CI on the schematic bias
    cell) with every figure within 2e-5 dB of the finer stepping's, and took a sample at tt from
    25.1 to 21.6 s of CPU; run once more on the drawn bias cell, all 150 converged (step sigmas
    0.021 to 0.046 dB); the
    finer stepping (gminfactor 3) stays for every other bench, where the coarser lost a
    mismatch sample once (50).

## The drawn switch cell

70. **The switch cell's first drawing failed three of the kit's rules.** Each is a drawing
    slip, not a circuit one; LVS matched from the first pass. M1.d: a drain strip of a 0.3 um
    wide device with its via pad is under Metal1's least area (0.09 um2); fix, each drain strip
    carried 0.5 um below the device. LU.a: the n-well's one tap at its left end left the
    selectors, 60 um away, over the 20 um allowed from P+ active to a tap; fix, a row of taps on
    a Metal1 rail under the PMOS, every 8 um. NBL.a: the taps' own buried layer overlapped the
    edge of the one the kit derives from the n-well (the well shrunk by 1.5 um and grown by
    0.5 um), leaving a notch under 1 um; fix, 2 um of well round the taps, so the taps' buried
    layer lies inside the derived one. The vddd port, which nothing in the cell draws from,
    needed a drawn pin of its own for the extraction.

71. **The drawn switch cell slowed the code change by 47 ns.** With the cell extracted, the
    code change settled in 282.8 ns at slow_hot against 236.2 on the schematic (the row allows
    300). Cause: the shifters' outputs sig_shifted_n and dump_shifted_n rise through a 0.3 um /
    5 um pull-up of under 1 uA, and the first drawing (the NMOS in the schematic's order, every
    net on a track 12.5 um over the row) gave them 18.8 and 21.7 fF of wiring, about as much as
    the gates they drive. The selectors' gate nets (20 to 27 fF of wiring) were tried as the
    cause first: 24 fF added to each on the schematic moved the settle by 4.8 ns only. Fix, a
    change of form: the shifters' devices at the NMOS-PMOS boundary and those two nets on low
    tracks just over the small devices (9.1 and 10.2 fF of wiring).

72. **The code-change transient's cost hung on Sparse's ordering.** With the second drawing of
    the switch cell, the transient at slow_hot took 415 s of CPU against 86 s for the first,
    for the same 21,600 iterations and 6,800 time points: each iteration's factorisation cost
    five times as much. Fix: KLU for that bench alone (`.options klu`): 59 s there, every
    figure at the five corners the same as Sparse's to the last digit printed (settle 219.54 to
    253.75 ns), 332 s of CPU for the five corners together.

73. **The drawn cells raised CI's CPU above a293b16's.** Side by side on one 8-core machine,
    the CI run of 47706cf (the drawn bias and switch cells) took 145.9 CPU-minutes against
    a293b16's 138.4: 105.4 %, where the cost changes alone had given 82.0 % on an earlier
    machine. From the run folders, the steps bench grew most (about a third). Cause: the
    extraction gives each finger of the switch cell's 20 selectors a device of its own (120 HV
    MOS in place of 20) and each extracted MOS its junction areas, so every operating point of
    the macro costs more; a steps sample at tt, ngspice alone, 15.4 s of CPU against a293b16's
    14.3 s. The steps bench's gminfactor 10 (69), measured on the schematic cells, is slower on
    this netlist: 15.4 s against 14.4 s with the configuration's gminfactor 3 (one sample at
    tt, measured after the run, not changed since). Not fixed yet: the pending list, ci-cpu.

74. **The drawn fine stage took 0.6 dB and the output's match.** With the stage drawn
    (layout/bomvar_fine.py, first form) and extracted, its loss at fine 0 rose from 1.45 to
    2.08 dB at tt (fine bench, with the coil), its steps shrank from 0.48 to 0.45 dB, the
    whole macro's S21 fell by 0.4 to 0.7 dB and S22 at slow_hot went from -14.2 to -9.2 dB,
    over the row's -10; fine_match rose to 0.062 to 0.070 at tt, slow_hot and fast_cold.
    Cause: about 15 fF from ap and 18 fF from bp to the substrate a side (and 20 fF from ap to
    bp across the bridge), against the schematic's 5 fF estimates. The runs on the extracted
    netlist with groups of capacitors removed put it on ap's and bp's capacitance to the
    substrate (0.44 dB), CB's bottom plate (0.14 dB) and the rest; ap to bp cost nothing. Magic's
    rules charge every edge of every layer over bare substrate (28 to 40 aF/um), so the
    per-finger straps and via stacks that join 76 strips to the bars outside the device
    carry most of it. Tried: the bars on Metal5 and TopMetal1 only, then TopMetal1 alone (about
    1 fF less each); CB's bottom plate on bp in place of fp (S22 unchanged, -8.98 dB); the
    strips' stacks over the device with Metal5 fingers to the bars (ap to gnd 13.8 fF, but ap
    to bp 105 fF, which took the smallest step to 0.39 dB); the ap pin out of the cell's upper
    edge in place of a 44 um lead to its left edge (about 2 fF less). Tried in the output
    network (spice/passives.spice): the coil from 150 to 350 pH with a MIM of 8 um (about 97
    fF) from each pin to gnd, a pi-section of about 50 ohm with the stage's own output
    capacitance, the step-up from 200 to 230 pH, and the shunt stacks S1 to S5 10 % wider to
    restore the steps; the half-section's longer coil alone had traded S22 against fine_match
    (lco 250 pH: S22 -11.7 dB at slow_hot, fine_match 0.087 at fast_cold). On the extracted
    netlists at tt, slow_hot and fast_cold that met S22 (-12.0 to -16.4 dB), fine_match (0.015
    to 0.040) and the stage's steps (0.49 to 0.54 dB), but the sign-off run of the macro on it
    (signoff run signoff/bomvar.toml, this machine, 8 cores) left S21 with every spiral 10 %
    high at 9.50 dB at slow_hot (row s21_max_lhi, at least 10), p1db_model at 1.00 dB (at most
    0.5), the power bench's operating point at tt unsolved (timestep too small) and the model
    bench at tt over its 30 minutes. Not taken: the macro's benches simulate the stage's
    schematic with its 5 fF estimates until the output network is redesigned for the drawn
    stage (the pending list, macro-drawn); the drawn cell is signed off alone
    (signoff/fine.toml).
