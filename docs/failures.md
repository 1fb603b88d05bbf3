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
   peak, about 1.7 pC a sig on/off pair against 0.5 pC of base-net charge (review R7's rail
   dip). Fix: a cross-coupled NAND pair per base net (break-before-make); the leakage is now
   about 0.015 pC. (Replaced later by a feed-forward form: 13.)

7. **S21 at slow_hot 9.66 dB, below the 10 dB row** (signoff run, schematic, iref 160 uA,
   4.2 mA a side). Cause: the input pair ran below the plan's 4.5 mA a side, and slow_hot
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

## Tests and set-up

T1. **`make -n test` ran the whole sign-off.** A dry run of `make test`, meant only to print
    the commands, started `signoff run signoff/bomvar.toml`; with no netlists built it ended
    at once (every row an error, no simulation). Cause: the signoff target's line called
    `$(MAKE) -s pending` to print the pending list, and make runs any line that calls
    `$(MAKE)` even under -n. Fix: the line prints the pending list itself (SHOW_PENDING);
    `make -n test` now only prints.
